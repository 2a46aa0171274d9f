import loop_scaling as ls, numpy as np, vector_fit, sys
from dataclasses import replace
def loop_dc(corner, step, cp, res, dc, variant):
    f, H = ls.read_transfer(ls.transfer_file(corner, cp, res, step, variant))
    s = 2j*np.pi*f
    R = np.column_stack([H[:,0] + H[:,2]*s*dc*(1-H[:,3]), H[:,1], H[:,2]])
    keep=(f>=3e5)&(f<=2e9)
    p,r,c = vector_fit.fit(f[keep],R[keep],14,iterations=20)
    a,b,cc,d = vector_fit.state_space(p,r,c)
    delay, noise = ls.parameters(corner)
    return ls.Loop(corner, step, cp, res, a,b,cc,d, delay, noise)
variant=sys.argv[1]; dcs=[float(x)*1e-15 for x in sys.argv[2:]]
for dc in dcs:
    for corner in ("tt","ss_cold"):
        rows=[]
        for step in (6,18):
            for cp in (0.7,1.0):
                for res in (0.0,75.0):
                    s=ls.stability(loop_dc(corner,step,cp,res,dc,variant))
                    rows.append((s['margin_db'],s['ntf_peak_db'],round(s['radius'],3),step,cp,res))
        rows.sort()
        sn=[ls.snr(loop_dc(corner,6,1.0,75.0,dc,variant),seed=k)[0] for k in (1,2)]
        print(variant, dc*1e15, corner, "GM/NTF/r:", [r[:3] for r in rows[:3]], [r[3:] for r in rows[:3]], "SNR %.1f %.1f"%tuple(sn), flush=True)

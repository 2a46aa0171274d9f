vga_ac: VGA closed-loop gain at the 0, 6, 12 and 18 dB settings, quantizer as load
.include benches/vga_setup.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let high = v(vdd)
set high = "$&high"

* held correction: H set so that the 18 dB output sits at VCM, as a reset leaves it (secant, four steps)
alter vg3 dc = $high
set hold_a = 1.0
alter vhold dc = $hold_a
op
let error = v(out) - v(vcm)
set error_a = "$&error"
set hold_b = 1.01
alter vhold dc = $hold_b
op
let error = v(out) - v(vcm)
set error_b = "$&error"
repeat 4
  if abs($error_b) > 1e-4
    if abs($error_b - $error_a) > 1e-7
      let next = $hold_b - $error_b*($hold_b - $hold_a)/($error_b - $error_a)
      set hold_a = $hold_b
      set error_a = $error_b
      set hold_b = "$&next"
      alter vhold dc = $hold_b
      op
      let error = v(out) - v(vcm)
      set error_b = "$&error"
    end
  end
end
echo held correction $hold_b V, output $error_b V from VCM
alter vg3 dc = 0

* supply of the VGA and the bias block together, at the 0 dB setting
alter vg0 dc = $high
op
let supply_ua = -i(vdd)*1e6
print supply_ua

foreach setting g0 g1 g2 g3
  alter v$setting dc = $high
  ac dec 40 100k 1g
  let gain = mag(v(out)/v(in))
  wrdata vga_ac_{$setting}.dat gain
  alter v$setting dc = 0
end
.endc
.end

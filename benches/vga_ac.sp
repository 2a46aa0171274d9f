vga_ac: VGA closed-loop gain at the 0, 6, 12 and 18 dB settings, quantizer as load
.include benches/vga_setup.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let high = v(vdd)
set high = "$&high"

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

vga_loop: VGA loop gain at each setting by voltage and current injection at the feedback wire
.include benches/vga_setup.spice
* the injection source sits across the wire from the OTA output to the string top; it shorts that wire for DC
vinj xvga.fb out dc 0 ac 0
iinj 0 out dc 0 ac 0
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
alter vin acmag = 0
foreach setting g0 g1 g2 g3
  alter v$setting dc = $high
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 100k 3g
  let voltage_ratio = -v(out)/v(xvga.fb)
  set voltage_plot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 100k 3g
  let current_ratio = (1 + i(vinj))/(-i(vinj))
  let loop = (current_ratio*{$voltage_plot}.voltage_ratio - 1)/(current_ratio + {$voltage_plot}.voltage_ratio + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_{$setting}.dat loop_re loop_im
  alter v$setting dc = 0
end
.endc
.end

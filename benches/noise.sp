BOUTS output noise: network, core and bias with the ADC load, .noise from 100 Hz to 4 MHz
.include ../cells/bouts.spice
.include lib/adc_load.spice
.include lib/bench_sources.spice
.include lib/filter_harness.spice

.param vdd=1.2
.param range=1

.control
save v(outp) v(outn) v(xdut.vcm) i(vsup)
op
let vcm_error = (v(outp) + v(outn))/2 - v(xdut.vcm)
print vcm_error
set op_ok = 0
if abs(vcm_error) < 0.05
  set op_ok = 1
end
noise v(outp,outn) vdp dec 40 100 4meg
setplot noise2
let noise_uv = onoise_total*1e6
if $op_ok = 1
  print noise_uv
else
  echo "operating point wrong, no figure"
end
.endc

BOUTS output noise: network, core and bias with the ADC load, driven through the driver's output resistance, .noise from 100 Hz to 4 MHz
.include ../cells/bouts.spice
.include lib/adc_load.spice
.include lib/bench_sources.spice
.include lib/filter_harness.spice

.param vdd=1.2
.param range=1

.control
save all
op

* DRIVER RESISTANCE
* High side and low side in series with R1 for half the time each
let drive_ohm = (v(testsup) - v(testp) + v(testn))/120u
alter rdp = $&drive_ohm
alter rdn = $&drive_ohm
echo "driver output resistance $&drive_ohm ohm"
if drive_ohm lt 30 or drive_ohm gt 300
  echo "driver copy out of range, no figure"
  quit 1
end
op

* OPERATING POINT
* Output common mode within 50 mV of vcm and the supply current within 30 % of the design value,
* which is mostly the core's second stage (390 uA narrow, 1280 uA wide at tt)
let vcm_error = (v(outp) + v(outn))/2 - v(xdut.vcm)
let supply_ua = -i(vsup)*1e6
let design_ua = 390
if v(range) gt v(vdd)/2
  let design_ua = 1280
end
let supply_error = supply_ua/design_ua - 1
echo "operating point: common mode $&vcm_error V from vcm, supply $&supply_ua uA, $&supply_error from design"
set op_ok = 0
if abs(vcm_error) lt 0.05 and abs(supply_error) lt 0.3
  set op_ok = 1
end
noise v(outp,outn) vdp dec 40 100 4meg 1
print all > noise_sources.txt
let noise_uv = onoise_total*1e6
if $op_ok = 1
  print noise_uv
else
  echo "operating point wrong, no figure"
end
.endc

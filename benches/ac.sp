BOUTS filter corner: network, core and bias with the ADC load, driven through the driver's output resistance
.include ../cells/bouts.spice
.include lib/adc_load.spice
.include lib/bench_sources.spice
.include lib/filter_harness.spice

.param vdd=1.2
.param range=0

.control
save v(outp) v(outn) v(xdut.vcm) v(range) v(vdd) i(vsup) v(testsup) v(testp) v(testn)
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

* SWITCH ON-RESISTANCE AT THE NODE VOLTAGES
if v(range) gt v(vdd)/2
  let ron_r1 = 1/@n.xdut.xmfb.xs1p.nsg13_lv_nmos[gds]
  let ron_r2 = 1/@n.xdut.xmfb.xs2p.nsg13_lv_nmos[gds]
  let ron_r3 = 1/@n.xdut.xmfb.xs3p.nsg13_lv_nmos[gds]
  echo "range switches on: R1 $&ron_r1, R2 $&ron_r2, R3 $&ron_r3 ohm (limits 1000, 1000, 500)"
else
  let ron_c1 = 1/@n.xdut.xmfb.xt1p.nsg13_lv_nmos[gds]
  let ron_c2 = 1/@n.xdut.xmfb.xt2p.nsg13_lv_nmos[gds]
  echo "capacitor switches on: C1 $&ron_c1, C2 $&ron_c2 ohm"
end

ac dec 40 1k 100meg
let gain_db = db(v(outp) - v(outn))
meas ac gain_dc find gain_db at=1k
let corner_level = gain_dc - 3
meas ac f3db when gain_db=corner_level fall=1
let f3db_mhz = f3db/1e6
if $op_ok = 1
  print f3db_mhz
  set wr_singlescale
  set wr_vecnames
  wrdata ac.txt gain_db
else
  echo "operating point wrong, no figure"
end
.endc

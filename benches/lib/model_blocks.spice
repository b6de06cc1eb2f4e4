BOUTS model terms: loaded op-amp, noise and element values at one corner and sample
.include @HEADER@
.include @NETLIST@
.include @LEVELS@
.include @LIB@/adc_load.spice
.include @LIB@/bench_sources.spice

* SUPPLY AND CONTROLS
Vsup vdd 0 {vdd}
Vrange range 0 {range*vdd}
Vpd pd 0 0
Vdriverpd driverpd 0 {vdd}
Xiref iref vdd bench_reference
Vclk clk 0 1.65                                      ; ADC switches held closed

* CIRCUIT
* The driver floats in power-down, so the network still sees its output capacitance
Xdriver vdd 0 vdd 0 driverpd fp fn bouts_driver
Cwdp fp 0 30f
Cwdn fn 0 30f
Xdut vdd 0 fp fn range pd iref outp outn bouts_lowpass
Xadcp outp clk 0 adc_load
Xadcn outn clk 0 adc_load

* DIFFERENTIAL DRIVE
* Through the driver's output resistance from its own level run
Vcm cm 0 {vdd/2}
Vdiff diff 0 dc 0 ac 1
Edp fpsource cm diff 0 0.5
Edn fnsource cm diff 0 -0.5
Rdrivep fpsource fp @DRIVE_OHM@
Rdriven fnsource fn @DRIVE_OHM@

* ELEMENT VALUES
* The network's unit resistors and capacitor, biased near the 0.6 V of its nodes
Vrlong rlonga 0 0.61
Vrlongb rlongb 0 0.59
XRlong rlonga rlongb 0 rppd w=2u l=77.1u b=0
Vrshort rshorta 0 0.61
Vrshortb rshortb 0 0.59
XRshort rshorta rshortb 0 rppd w=2u l=38.4u b=0
Vcunit cunita 0 dc 0.6 ac 1
Vcunitb cunitb 0 0.6
XCunit cunita cunitb cap_cmim w=43.3u l=43.3u

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT AND ELEMENTS
op
let g_s1 = @n.xdut.xmfb.xs1p.nsg13_lv_nmos[gds]
let g_s2 = @n.xdut.xmfb.xs2p.nsg13_lv_nmos[gds]
let g_s3 = @n.xdut.xmfb.xs3p.nsg13_lv_nmos[gds]
let supply_ua = -i(vsup)*1e6
wrdata operating.txt v(outp) v(outn) v(xdut.vcm) v(xdut.inp) v(xdut.inn) i(vrlong) i(vrshort) g_s1 g_s2 g_s3 supply_ua

* LOADED OP-AMP
* Tight tolerances, since the op-amp's input moves by microvolts. Each half starts from the
* operating point at zero drive.
option reltol=1e-5 vntol=1e-9
dc vdiff 0 -@SWEEP@ -0.01
wrdata sweep_low.txt v(outp) v(outn) v(xdut.inp) v(xdut.inn)
dc vdiff 0 @SWEEP@ 0.01
wrdata sweep_high.txt v(outp) v(outn) v(xdut.inp) v(xdut.inn)
option reltol=1e-4 vntol=1e-6

ac dec 20 10 1g
let gain_re = real((v(outp) - v(outn))/(v(xdut.inp) - v(xdut.inn)))
let gain_im = imag((v(outp) - v(outn))/(v(xdut.inp) - v(xdut.inn)))
let closed_re = real(v(outp) - v(outn))
let closed_im = imag(v(outp) - v(outn))
let unit_re = real(i(vcunit))
let unit_im = imag(i(vcunit))
wrdata ac.txt gain_re gain_im closed_re closed_im unit_re unit_im

* NOISE
noise v(outp,outn) vdiff dec 20 1k 160meg
setplot previous
wrdata noise.txt onoise_spectrum

.endc

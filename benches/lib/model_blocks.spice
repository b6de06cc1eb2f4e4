BOUTS model terms: the filter's closed loop, the loaded op-amp and noise at one corner and sample
.include @HEADER@
.include @NETLIST@
.include @LIB@/adc_load.spice
.include @LIB@/bench_sources.spice
.include @LIB@/core_surroundings.spice

* CORE OUTPUTS AND SENSE CLOSED
Vcorep outp corep 0
Vcoren outn coren 0
Vsensep sensp outp 0
Vsensen sensn outn 0

* FLOATING DRIVER
* The driver floats in power-down, so the network still sees its output capacitance
Vdriverpd driverpd 0 {vdd}
Xdriver vdd 0 vdd 0 driverpd dp dn bouts_driver

.control
set wr_singlescale
set wr_vecnames

* The extraction holds metal-only nets with no DC path. At ss, -40 C the DC sweep's tight
* tolerances then found no solution by gmin or source stepping and fell back to a transient.
* 1e12 ohm from every node gives them one and moves the swept input by under 0.01 uV.
option rshunt=1e12

* DRIVER OUTPUT RESISTANCE
* From the driver's own level run at this corner and sample
alter rdp = @DRIVE_OHM@
alter rdn = @DRIVE_OHM@

* OPERATING POINT
op
let supply_ua = -i(vdd)*1e6
wrdata operating.txt v(outp) v(outn) v(vcm) v(coreinp) v(coreinn) supply_ua

* LOADED OP-AMP
* Tight tolerances, since the op-amp's input moves by microvolts. Each half starts from the
* operating point at zero drive.
option reltol=1e-5 vntol=1e-9
dc vdrive 0 -@SWEEP@ -0.01
wrdata sweep_low.txt v(outp) v(outn) v(coreinp) v(coreinn)
dc vdrive 0 @SWEEP@ 0.01
wrdata sweep_high.txt v(outp) v(outn) v(coreinp) v(coreinn)
option reltol=1e-4 vntol=1e-6

* CLOSED LOOP FROM AN ERROR IN SERIES WITH THE OP-AMP'S INPUT
alter @verrorp[acmag] = 0.5
alter @verrorn[acmag] = -0.5
ac dec 20 10 10g
let error_re = real(v(outp) - v(outn))
let error_im = imag(v(outp) - v(outn))
set errorplot = $curplot
alter @verrorp[acmag] = 0
alter @verrorn[acmag] = 0

* CLOSED LOOP FROM THE DRIVE
alter @vdrive[acmag] = 1
ac dec 20 10 10g
let gain_re = real((v(outp) - v(outn))/(v(coreinp) - v(coreinn)))
let gain_im = imag((v(outp) - v(outn))/(v(coreinp) - v(coreinn)))
let drive_re = real(v(outp) - v(outn))
let drive_im = imag(v(outp) - v(outn))
let error_re = {$errorplot}.error_re
let error_im = {$errorplot}.error_im
wrdata ac.txt gain_re gain_im drive_re drive_im error_re error_im

* NOISE
alter @vdrive[acmag] = 1
noise v(outp,outn) vdrive dec 20 1k 160meg
setplot previous
wrdata noise.txt onoise_spectrum

.endc

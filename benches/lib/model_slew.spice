BOUTS model terms: slew of the core in an inverting stage of gain one, stepped by 1 V
.include @HEADER@
.include @NETLIST@
.include @LIB@/adc_load.spice
.include @LIB@/bench_sources.spice

* SUPPLY AND CONTROLS
Vsup vdd 0 {vdd}
Vrange range 0 {range*vdd}
Vpd pd 0 0
Xiref iref vdd bench_reference
Vclk clk 0 1.65

* CORE
* The step reaches the inputs through the resistors at once, far beyond what the input pair can
* steer, so the output ramps at the slew rate between two settled levels.
Vsourcecm sourcecm 0 {vdd/2}
Vstep step 0 PULSE(-0.5 0.5 5n 0.1n 0.1n 1u 2u)
Esourcep sourcep sourcecm step 0 0.5
Esourcen sourcen sourcecm step 0 -0.5
Rinp sourcep inp 20k
Rfp outn inp 20k
Rinn sourcen inn 20k
Rfn outp inn 20k
Xbias vdd 0 iref pd range ibias vcm bouts_bias
Xota vdd 0 inp inn outp outn outp outn vcm ibias range pd bouts_ota
Xadcp outp clk 0 adc_load
Xadcn outn clk 0 adc_load

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 120n 0 0.2n
wrdata slew.txt v(outp) v(outn)
.endc

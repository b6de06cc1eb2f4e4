BOUTS model terms: slew of the core, open loop and overdriven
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
* The inputs step from one overdrive to the other, so the outputs start at their rails
Vinputcm inputcm 0 @INPUT_CM@
Vinput input 0 PULSE(-0.4 0.4 5n 0.1n 0.1n 1u 2u)
Einp inp inputcm input 0 0.5
Einn inn inputcm input 0 -0.5
Xbias vdd 0 iref pd range ibias vcm bouts_bias
Xota vdd 0 inp inn outp outn outp outn vcm ibias range pd bouts_ota
Xadcp outp clk 0 adc_load
Xadcn outn clk 0 adc_load

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 200n 0 0.1n
wrdata slew.txt v(outp) v(outn)
.endc

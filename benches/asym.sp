BOUTS asym: driver edge asymmetry from a lone-high and a lone-low pulse in the whole circuit
.include ../cells/bouts.spice
.include lib/adc_load.spice
.include ../build/patterns/asym.inc

.param range=1
.param tbit=6.25n

* SUPPLY AND CONTROLS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrange rangedrv 0 {range*vdd}
Rrange rangedrv range 1k
Vpd pddrv 0 0
Rpd pddrv pd 1k
Iref 0 iref 10u
Riref iref 0 10meg
Ciref iref 0 1p

* BITSTREAM
Xpattern bitunit bitbunit pattern_asym
Bbs bsdrv 0 V={vdd}*v(bitunit)
Bbsb bsbdrv 0 V={vdd}*v(bitbunit)
Rbs bsdrv bs 500
Rbsb bsbdrv bsb 500

* ADC SAMPLING LOAD
Vclk clkdrv 0 PULSE(0 1.65 0 200p 200p 24.8n 50n)
Rclk clkdrv clk 100
Xadcp outp clk 0 adc_load
Xadcn outn clk 0 adc_load

Xdut vdd 0 bs bsb range pd iref outp outn bouts

.control
save v(xdut.dp) v(xdut.dn)
tran 20p 812.5n
set wr_singlescale
set wr_vecnames
wrdata asym.txt v(xdut.dp) v(xdut.dn)
.endc

.end

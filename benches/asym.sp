BOUTS asym: lone-high and lone-low pulse areas of the driver in the whole circuit
.include ../cells/bouts.spice
.include lib/adc_load.spice
.include lib/bench_sources.spice
.include ../build/patterns/asym.inc

.param vdd=1.2
.param range=1
.param tbit=6.25n

* SUPPLY AND CONTROLS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrange rangedrv 0 {range*vdd}
Rrange rangedrv range 1k
Vpd pddrv 0 0
Rpd pddrv pd 1k
Xiref iref vsup bench_reference

* BITSTREAM
* Two periods of 130 bits; the second is measured, where both pulses follow the same history
Xpattern bit bitb pattern_asym
Xbits bit bitb bs bsb vsup bench_bits

* CIRCUIT AND ADC
Xdut vdd 0 bs bsb range pd iref outp outn bouts
Xadc outp outn 0 bench_adc

* The run ends 4 bits after the last guard bit of the second period. reltol 1e-3 moves the figure
* by less than 0.004 % of a bit against 1e-4 (design notes, CPU time).
.options reltol=1e-3
.tran 20p 1500n 0 0.5n

.control
save v(xdut.dp) v(xdut.dn)
run
set wr_singlescale
set wr_vecnames
wrdata asym.txt v(xdut.dp) v(xdut.dn)
.endc

BOUTS start-up: supply ramp from 0 in 1 us with pd low and the idle pattern
.include ../cells/bouts.spice
.include lib/adc_load.spice
.include lib/bench_sources.spice

.param vdd=1.2
.param range=1
.param tbit=6.25n
.param tstop=4u

* IDLE PATTERN
* 1001 from t = 0, repeated
.subckt pattern_1001 bit bitb
Vbit bit 0 PWL(0 1 6.25n 1 6.35n 0 18.75n 0 18.85n 1 25n 1) r=0
Vbitb bitb 0 PWL(0 0 6.25n 0 6.35n 1 18.75n 1 18.85n 0 25n 0) r=0
.ends pattern_1001

* SUPPLY AND CONTROLS
Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup vdd 0.5
Vrange rangedrv 0 PWL(0 0 1u {range*vdd})
Rrange rangedrv range 1k
Vpd pddrv 0 0
Rpd pddrv pd 1k
Xiref iref vsup bench_reference

* BITSTREAM
Xpattern bit bitb pattern_1001
Xbits bit bitb bs bsb vsup bench_bits

* CIRCUIT AND ADC
Xdut vdd 0 bs bsb range pd iref outp outn bouts
Xadc outp outn 0 bench_adc

* As in the idle bench, reltol 1e-3 leaves the figure where 1e-4 puts it (design notes, CPU time).
* The run starts from every node at 0 V, the state before the supply comes up, so it needs no
* operating point.
.options reltol=1e-3
.tran 0.1n {tstop} 0 1n uic

.control
save v(xadc.xadcp.hold) v(xadc.xadcn.hold) v(iref) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xadc.xadcp.hold) v(xadc.xadcn.hold) v(iref) v(vdd)
.endc

BOUTS idle: active, then three power-downs with the receiver on the outputs, each woken with the idle pattern
.include ../cells/bouts.spice
.include lib/adc_load.spice
.include lib/bench_sources.spice
.include ../build/patterns/idle_wide.inc
.include ../build/patterns/idle_narrow.inc

.param vdd=1.2
.param range=1
.param tbit=6.25n

* TIMING
* Power-down k runs from ts_k for 1 us to the release tr_k at a bit boundary. The wake that follows
* lasts 1 us (wide) or 4 us (narrow) before the next power-down. release_phase delays every release
* by eighths of a bit against the bit stream (make wake_phase_sweep), and every row runs it at 0.
.param release_phase=0
.param wake_bits={range > 0.5 ? 160 : 640}
.param cycle={(160 + wake_bits)*tbit}
.param ts0={80*tbit}
.param ts1={ts0 + cycle}
.param ts2={ts0 + 2*cycle}
.param release_delay={release_phase*tbit/8}
.param tr0={ts0 + 160*tbit + release_delay}
.param tr1={ts1 + 160*tbit + release_delay}
.param tr2={ts2 + 160*tbit + release_delay}
.param tstop={ts0 + 3*cycle}
.param high={vdd - 0.05}

* SUPPLY AND CONTROLS
* Every pin is driven from the bench supply, so i(vsup) holds the current of every pin but iref
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrange rangelevel 0 {range}
Xrange rangelevel range vsup bench_pin
Vpd pdlevel 0 PWL(0 0 {ts0 - 0.5n} 0 {ts0 + 0.5n} 1 {tr0 - 0.5n} 1 {tr0 + 0.5n} 0
+ {ts1 - 0.5n} 0 {ts1 + 0.5n} 1 {tr1 - 0.5n} 1 {tr1 + 0.5n} 0
+ {ts2 - 0.5n} 0 {ts2 + 0.5n} 1 {tr2 - 0.5n} 1 {tr2 + 0.5n} 0)
Xpd pdlevel pd vsup bench_pin
Xiref iref vsup bench_reference

* BITSTREAM
.if (range > 0.5)
Xpattern bit bitb pattern_idle_wide
.else
Xpattern bit bitb pattern_idle_narrow
.endif
Xbs bit bs vsup bench_pin r=500
Xbsb bitb bsb vsup bench_pin r=500

* RECEIVER
* The receiver owns the ADC input while BOUTS sleeps and leaves it anywhere. It lets go when pd
* falls. Power-down 0 leaves the differential extreme, 1 a common mode near vdd, 2 one near vss.
Vrxp rxp 0 PWL(0 {high} {ts2} {high} {ts2 + 1n} 0.05)
Vrxn rxn 0 PWL(0 0.05 {ts1} 0.05 {ts1 + 1n} {high} {ts2} {high} {ts2 + 1n} 0.05)
Vrxon rxon 0 PWL(0 0 {ts0 + 10n} 0 {ts0 + 11n} 1 {tr0 - 0.5n} 1 {tr0 + 0.5n} 0
+ {ts1 + 10n} 0 {ts1 + 11n} 1 {tr1 - 0.5n} 1 {tr1 + 0.5n} 0
+ {ts2 + 10n} 0 {ts2 + 11n} 1 {tr2 - 0.5n} 1 {tr2 + 0.5n} 0)
Srxp rxp outp rxon 0 receiver_switch
Srxn rxn outn rxon 0 receiver_switch
.model receiver_switch sw vt=0.5 vh=0.01 ron=1k roff=1e12

* CIRCUIT AND ADC
Xdut vdd 0 bs bsb range pd iref outp outn bouts
Xadc outp outn 0 bench_adc

* reltol 1e-3 took 40 % less CPU time than 1e-4, and chgtol 1e-13 takes much of the rest. Both
* keep the wake and sleep figures (design notes, CPU time). A looser trtol moves the sleep current.
* KLU is left out, since at ss, -40 C in the wide range it missed the operating point and ngspice
* fell back to a transient, while the default solver finds it by gmin stepping.
.options reltol=1e-3 chgtol=1e-13
.tran 0.1n {tstop} 0 1n

.control
save v(xadc.xadcp.hold) v(xadc.xadcn.hold) v(pd) v(xdut.xlowpass.vcm) i(vsup)
save @b.xrange.bhigh[i] @b.xpd.bhigh[i] @b.xbs.bhigh[i] @b.xbsb.bhigh[i]
run
set wr_singlescale
set wr_vecnames
wrdata idle.txt v(xadc.xadcp.hold) v(xadc.xadcn.hold) v(pd) v(xdut.xlowpass.vcm) i(vsup)
+ @b.xrange.bhigh[i] @b.xpd.bhigh[i] @b.xbs.bhigh[i] @b.xbsb.bhigh[i]
.endc

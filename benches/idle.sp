BOUTS idle: active, power-down with the receiver on the outputs, wake with the idle pattern
.include ../cells/bouts.spice
.include lib/adc_load.spice
.include lib/bench_sources.spice
.include ../build/patterns/idle.inc

.param vdd=1.2
.param range=1
.param tbit=6.25n
.param tsleep={80*tbit}
.param twake={240*tbit}
.param tstop={range > 0.5 ? twake + 1.5u : twake + 4.5u}

* RECEIVER CASES
* The receiver owns the ADC input while BOUTS sleeps and leaves it anywhere: 1 and 2 are the
* differential extremes, 3 and 4 common modes near each rail. It lets go when pd falls.
.param receiver=1
.param rxp={receiver == 1 ? vdd - 0.05 : receiver == 2 ? 0.05 : receiver == 3 ? vdd - 0.05 : 0.05}
.param rxn={receiver == 1 ? 0.05 : receiver == 2 ? vdd - 0.05 : receiver == 3 ? vdd - 0.05 : 0.05}

* SUPPLY AND CONTROLS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrange rangedrv 0 {range*vdd}
Rrange rangedrv range 1k
Vpd pddrv 0 PWL(0 0 {tsleep - 0.5n} 0 {tsleep + 0.5n} {vdd} {twake - 0.5n} {vdd} {twake + 0.5n} 0)
Rpd pddrv pd 1k
Xiref iref bench_iref

* BITSTREAM
Xpattern bit bitb pattern_idle
Xbits bit bitb bs bsb vsup bench_bits

* RECEIVER
Vrxp rxp 0 {rxp}
Vrxn rxn 0 {rxn}
Vrxon rxon 0 PWL(0 0 {tsleep + 10n} 0 {tsleep + 11n} 1 {twake - 0.5n} 1 {twake + 0.5n} 0)
Srxp rxp outp rxon 0 receiver_switch
Srxn rxn outn rxon 0 receiver_switch
.model receiver_switch sw vt=0.5 vh=0.01 ron=1k roff=1e12

* CIRCUIT AND ADC
Xdut vdd 0 bs bsb range pd iref outp outn bouts
Xadc outp outn 0 bench_adc

.tran 0.1n {tstop} 0 1n

.control
save v(xadc.xadcp.hold) v(xadc.xadcn.hold) i(vsup)
set wr_singlescale
set wr_vecnames
foreach receiver 1 2 3 4
  alterparam receiver = $receiver
  reset
  run
  meas tran sleep_avg avg i(vsup) from=1.3u to=1.5u
  let sleep_ua = -sleep_avg*1e6
  print sleep_ua
  wrdata idle_$receiver v(xadc.xadcp.hold) v(xadc.xadcn.hold)
end
.endc

BOUTS asleep on the receiver's ADC input: output currents at 0.6 V common and 0.5 V differential, and capacitance
.include ../cells/bouts.spice
.include lib/bench_sources.spice

.param vdd=1.2
.param range=1
.param vhold=0.6
.param vsplit=0.25
.param tsplit=1m

* SUPPLY AND CONTROLS
* The transient enters power-down from active operation at 100 ns, while the operating point of
* the AC runs takes pd at its DC value, so the two reach the sleep state by different routes.
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrange rangelevel 0 {range}
Xrange rangelevel range vsup bench_pin
Vpd pdlevel 0 dc 1 PWL(0 0 99.5n 0 100.5n 1)
Xpd pdlevel pd vsup bench_pin
Xiref iref vsup bench_reference

* BITSTREAM
* Static high, as the idle pattern leaves it in sleep
Vbit bit 0 1
Vbitb bitb 0 0
Xbs bit bs vsup bench_pin r=500
Xbsb bitb bsb vsup bench_pin r=500

* RECEIVER
* Both outputs at vhold until tsplit, then outp 0.25 V above and outn 0.25 V below it for another
* 1 ms. The operating point and the AC runs see the common case.
Voutp outp 0 dc {vhold} ac 1 PWL(0 {vhold} {tsplit} {vhold} {tsplit + 1u} {vhold + vsplit})
Voutn outn 0 dc {vhold} ac 0 PWL(0 {vhold} {tsplit} {vhold} {tsplit + 1u} {vhold - vsplit})

* CIRCUIT
Xdut vdd 0 bs bsb range pd iref outp outn bouts

.control
save v(pd) v(outp) v(outn) i(voutp) i(voutn) i(vsup)
tran 10n 2m 0 2u
set wr_singlescale
set wr_vecnames
wrdata leakage_tran.txt v(pd) v(outp) v(outn) i(voutp) i(voutn) i(vsup)

op
wrdata leakage_op.txt v(pd) i(voutp) i(voutn) i(vsup)

* Each output driven alone, the other held at AC ground. y_ab is the current into a with b driven.
ac lin 10 1meg 10meg
let y_pp = -i(voutp)
let y_np = -i(voutn)
alter @voutp[acmag] = 0
alter @voutn[acmag] = 1
ac lin 10 1meg 10meg
let y_nn = -i(voutn)
let y_pn = -i(voutp)
let frequency_hz = real(frequency)
let pp_real = real(ac1.y_pp)
let pp_imag = imag(ac1.y_pp)
let np_real = real(ac1.y_np)
let np_imag = imag(ac1.y_np)
let nn_real = real(y_nn)
let nn_imag = imag(y_nn)
let pn_real = real(y_pn)
let pn_imag = imag(y_pn)
wrdata leakage_ac.txt frequency_hz pp_real pp_imag np_real np_imag nn_real nn_imag pn_real pn_imag
.endc

.subckt bench_bits bit bitb bs bsb vsup
Bbs bsdrv 0 V = v(vsup)*v(bit)
Bbsb bsbdrv 0 V = v(vsup)*v(bitb)
Rbs bsdrv bs 500
Rbsb bsbdrv bsb 500
.ends bench_bits

* The reference current falls to zero as the pin nears the bench supply. With vdd off the pin is
* high impedance (about 90 nA at 1.2 V, ff, 85 C), and a source without compliance drives it
* beyond the thin oxide's limit.
.subckt bench_reference iref supply
Bref 0 iref I = 10u*tanh((v(supply) - v(iref))/50m)
Rref iref 0 10meg
Cref iref 0 1p
.ends bench_reference

* A pin driven from the bench supply: level*supply through r, with the outgoing current drawn from
* the supply, so the supply source counts it
.subckt bench_pin level pin supply r=1k
Bhigh supply pin I = v(level)*(v(supply) - v(pin))/r
Blow pin 0 I = (1 - v(level))*v(pin)/r
.ends bench_pin

* Samples at (8k + 8.5) T, the middle of a bit, at the end of a 4-bit track phase. The clock starts
* high, so the hold capacitors track from t = 0 and have a DC path at the operating point.
.subckt bench_adc outp outn vss
Vclk clkdrv vss PULSE(1.65 0 {8.5*tbit - 0.1n} 200p 200p {4*tbit - 200p} {8*tbit})
Rclk clkdrv clk 100
Xadcp outp clk vss adc_load
Xadcn outn clk vss adc_load
.ends bench_adc

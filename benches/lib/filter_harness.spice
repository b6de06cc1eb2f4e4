* SUPPLY AND CONTROLS
Vsup vdd 0 {vdd}
Vrange range 0 {range*vdd}
Vpd pd 0 0
Xiref iref bench_iref

* DRIVER OUTPUT
* The driver's levels through its output resistance, differential AC
Vdp dps 0 dc {vdd/2} ac 0.5
Vdn dns 0 dc {vdd/2} ac 0.5 180
Rdp dps dp 60
Rdn dns dn 60

* CIRCUIT
Xdut vdd 0 dp dn range pd iref outp outn bouts_lowpass

* ADC LOAD, SWITCH CLOSED
Vclk clk 0 1.65
Xadcp outp clk 0 adc_load
Xadcn outn clk 0 adc_load

* SUPPLY AND CONTROLS
Vsup vdd 0 {vdd}
Vrange range 0 {range*vdd}
Vpd pd 0 0
Xiref iref vdd bench_reference

* DRIVER OUTPUT
* The driver's mid level through its output resistance, differential AC. Rdp and Rdn are set in
* the control block to the driver copy's resistance at this corner.
Vdp dps 0 dc {vdd/2} ac 0.5
Vdn dns 0 dc {vdd/2} ac 0.5 180
Rdp dps dp 100
Rdn dns dn 100

* DRIVER COPY
* On its own supply with bs high, each output carrying the 60 uA that R1 takes from a driven input
Vtest testsup 0 {vdd}
Xtest testsup 0 testsup 0 0 testp testn bouts_driver
Itestp testp 0 60u
Itestn 0 testn 60u

* CIRCUIT
Xdut vdd 0 dp dn range pd iref outp outn bouts_lowpass

* ADC LOAD, SWITCH CLOSED
Vclk clk 0 1.65
Xadcp outp clk 0 adc_load
Xadcn outn clk 0 adc_load

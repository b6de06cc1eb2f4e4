* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vrange rangesource 0 {range*vdd}
Rrange rangesource range 1k
Vclock clock 0 1.65                                  ; ADC switches held closed
Xiref iref vdd bench_reference

* DRIVER OUTPUT RESISTANCE
Vdrive drivemid 0 {vdd/2} ac 0
Rdp drivemid dp 100
Rdn drivemid dn 100

* FILTER, CORE AND BIAS
xmfb vdd vss dp dn inp inn outp outn range pd bouts_mfb
xota vdd vss inp inn corep coren sensp sensn vcm ibias range pd bouts_ota
xbias vdd vss iref pd range ibias vcm bouts_bias

* ADC LOAD AND WIRES
xadcp outp clock vss adc_load
xadcn outn clock vss adc_load
Cwdp dp vss 30f
Cwdn dn vss 30f
Cwinp inp vss 10f
Cwinn inn vss 10f
Cwoutp outp vss 60f
Cwoutn outn vss 60f
Cwibias ibias vss 20f
Cwvcm vcm vss 20f

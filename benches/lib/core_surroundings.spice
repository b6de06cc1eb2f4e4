* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
* pd and range are static here and carry no current. Through 1 kohm they took the model bench's
* DC solutions three times as long.
Vpd pd 0 0
Vrange range 0 {range*vdd}
Vclock clock 0 1.65                                  ; ADC switches held closed
Xiref iref vdd bench_reference

* DRIVER OUTPUT RESISTANCE
* The driver's mid level, and a differential drive on it that only the model bench uses
Vdrivemid drivemid 0 {vdd/2}
Vdrive drive 0 dc 0 ac 0
Edp dpsource drivemid drive 0 0.5
Edn dnsource drivemid drive 0 -0.5
Rdp dpsource dp 100
Rdn dnsource dn 100

* FILTER, CORE AND BIAS
* The core's inputs sit behind zero sources, where the model bench puts an error in series
xmfb vdd vss dp dn inp inn outp outn range pd bouts_mfb
Verrorp coreinp inp dc 0 ac 0
Verrorn coreinn inn dc 0 ac 0
xota vdd vss coreinp coreinn corep coren sensp sensn vcm ibias range pd bouts_ota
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

.include bouts_driver.spice
.include bouts_mfb.spice
.include bouts_ota.spice
.include bouts_bias.spice

.subckt bouts vdd vss bs bsb range pd iref outp outn
Xdriver vdd vss bs bsb pd dp dn bouts_driver
Xlowpass vdd vss dp dn range pd iref outp outn bouts_lowpass
Cwdp dp vss 30f        ; wire estimate, driver to the R1 pair, about 150 um
Cwdn dn vss 30f
.ends bouts

* Network, core and bias without the driver, so the AC benches can drive dp and dn directly
.subckt bouts_lowpass vdd vss dp dn range pd iref outp outn
Xmfb vdd vss dp dn inp inn outp outn range pd bouts_mfb
Xota vdd vss inp inn outp outn outp outn vcm ibias range pd bouts_ota
Xbias vdd vss iref pd range ibias vcm bouts_bias

* ESTIMATED WIRE LOADS
Cwinp inp vss 10f      ; short run into the core
Cwinn inn vss 10f
Cwoutp outp vss 60f    ; core to the ADC input and back into the network
Cwoutn outn vss 60f
Cwibias ibias vss 20f  ; bias line across to the core
Cwvcm vcm vss 20f
.ends bouts_lowpass

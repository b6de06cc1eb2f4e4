.include bouts_opamp.spice
.include bouts_cmfb.spice

.subckt bouts_ota vdd vss inp inn outp outn sensp sensn vcm ibias range pd
Xopamp vdd vss inp inn outp outn cmc ibias range pd bouts_opamp
Xcmfb vdd vss sensp sensn vcm cmc ibias pd bouts_cmfb
.ends bouts_ota

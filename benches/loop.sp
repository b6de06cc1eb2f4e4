BOUTS filter loop stability with Tian probes

.include ../cells/bouts_mfb.spice
.include ../cells/bouts_ota.spice
.include ../cells/bouts_bias.spice
.include lib/adc_load.spice
.include lib/bench_sources.spice
.include lib/core_surroundings.spice

.param range=0

* DIFFERENTIAL PROBE AT THE CORE OUTPUTS
Vdmp outp corep dc 0 ac 0
Vdmn outn coren dc 0 ac 0
Idmp 0 corep dc 0 ac 0
Idmn 0 coren dc 0 ac 0

* COMMON-MODE PROBE AT THE SENSE PORTS
Vcmp sensp outp dc 0 ac 0
Vcmn sensn outn dc 0 ac 0
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0

* OPERATING POINT AIDS
* On the drawn blocks the operating point at ss, -40 C met a singular matrix at a link between two
* resistor units, failed gmin and source stepping and fell back to a transient, in one
* configuration or the other. 1 Tohm from every node to ground and a start at vcm on the loop's
* nets find it by gmin stepping at every point, and the phase margins read as from the fallback.
.options rshunt=1e12
.nodeset v(outp)=0.6 v(outn)=0.6 v(corep)=0.6 v(coren)=0.6 v(sensp)=0.6 v(sensn)=0.6
+ v(inp)=0.6 v(inn)=0.6 v(vcm)=0.6

.control
set units=degrees

* OPERATING POINT
* The tail and the bias diode have footers in the ratio of their design currents, so the ratio of
* the footers' drops is the tail current against its design. A device probe would not reach the
* extracted core.
op
let tail_error = v(xota.xopamp.tailfoot)/v(xota.xopamp.diodefoot) - 1
let offset_p = v(outp) - v(vcm)
let offset_n = v(outn) - v(vcm)
echo "operating point: tail current $&tail_error from design, outputs $&offset_p V and $&offset_n V from vcm"
let op_good = abs(tail_error) lt 0.3 and abs(offset_p) lt 0.05 and abs(offset_n) lt 0.05
if op_good = 0
  echo "operating point out of range, no figures"
  quit 1
end
let offset_mv = (v(outp) - v(outn))*1e3
let cm_error_mv = (offset_p + offset_n)*500
echo "offset_mv = $&offset_mv"
echo "cm_error_mv = $&cm_error_mv"

* DIFFERENTIAL LOOP
alter @vdmp[acmag] = 1
alter @vdmn[acmag] = -1
ac dec 40 1k 10g
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 1
alter @idmn[acmag] = -1
ac dec 40 1k 10g
alter @idmp[acmag] = 0
alter @idmn[acmag] = 0

* COMMON-MODE LOOP
alter @vcmp[acmag] = 1
alter @vcmn[acmag] = 1
ac dec 40 1k 10g
alter @vcmp[acmag] = 0
alter @vcmn[acmag] = 0
alter @icmp[acmag] = 1
alter @icmn[acmag] = 1
ac dec 40 1k 10g

* TIAN LOOP GAIN
* Tv = -v(driver side)/v(loop side), Ti = (injected + i(probe))/(-i(probe)),
* T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv_dm = -(ac1.v(corep) - ac1.v(coren))/(ac1.v(outp) - ac1.v(outn))
let i_dm = ac2.i(vdmp) - ac2.i(vdmn)
let ti_dm = (2 + i_dm)/(-i_dm)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -(ac3.v(outp) + ac3.v(outn))/(ac3.v(sensp) + ac3.v(sensn))
let i_cm = ac4.i(vcmp) + ac4.i(vcmn)
let ti_cm = (2 + i_cm)/(-i_cm)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let t_dm_db = db(t_dm)
let t_cm_db = db(t_cm)
let t_dm_phase = cph(t_dm)
let t_cm_phase = cph(t_cm)

* PHASE MARGINS
let dc_dm = t_dm_db[0]
let dc_cm = t_cm_db[0]
let sign_dm = real(t_dm[0])
let sign_cm = real(t_cm[0])
if sign_dm le 0 or sign_cm le 0
  echo "loop gain not negative feedback at the lowest frequency"
  quit 1
end
let f_dm = -1
let f_cm = -1
meas ac f_dm when t_dm_db=0 fall=1 > /dev/null
meas ac f_cm when t_cm_db=0 fall=1 > /dev/null
if f_dm le 0 or f_cm le 0 or dc_dm lt 20 or dc_cm lt 20
  echo "no unity-gain crossing found: dc loop gains $&dc_dm dB and $&dc_cm dB"
  quit 1
end
let phase_dm = -1000
let phase_cm = -1000
meas ac phase_dm find t_dm_phase at=f_dm > /dev/null
meas ac phase_cm find t_cm_phase at=f_cm > /dev/null
if phase_dm lt -900 or phase_cm lt -900
  echo "phase measure failed"
  quit 1
end
* Wrap the margins into (-180, 180], so a loop whose phase climbs through a wrap reads low, not high
let pm_dm = 180 + phase_dm
let pm_cm = 180 + phase_cm
while pm_dm gt 180
  let pm_dm = pm_dm - 360
end
while pm_dm le -180
  let pm_dm = pm_dm + 360
end
while pm_cm gt 180
  let pm_cm = pm_cm - 360
end
while pm_cm le -180
  let pm_cm = pm_cm + 360
end
echo "crossovers: differential $&f_dm Hz, common mode $&f_cm Hz; lowest-frequency loop gains $&dc_dm dB and $&dc_cm dB"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
.endc

.end

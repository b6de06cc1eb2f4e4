BOUTS tone: whole circuit, short pattern, one period after settling
.include ../cells/bouts.spice
.include lib/adc_load.spice
.include lib/bench_sources.spice
.include ../build/patterns/short_1v08.inc
.include ../build/patterns/short_1v20.inc
.include ../build/patterns/short_1v32.inc

.param vdd=1.2
.param range=0
.param tbit=6.25n
.param tstart={416*tbit}
.param tstop={tstart + 2048*tbit}
.param headroom=0
.csparam headroom={headroom}

* SUPPLY AND CONTROLS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vrange rangedrv 0 {range*vdd}
Rrange rangedrv range 1k
Vpd pddrv 0 0
Rpd pddrv pd 1k
Xiref iref vsup bench_reference

* BITSTREAM
* Each supply gets the pattern encoded at 0.5 V / vdd
.if (vdd < 1.14)
Xpattern bit bitb pattern_short_1v08
.elseif (vdd < 1.26)
Xpattern bit bitb pattern_short_1v20
.else
Xpattern bit bitb pattern_short_1v32
.endif
Xbits bit bitb bs bsb vsup bench_bits

* CIRCUIT AND ADC
Xdut vdd 0 bs bsb range pd iref outp outn bouts
Xadc outp outn 0 bench_adc

* A 1 ns maximum step left a -65 dBc second harmonic of numerical error in the wide range.
* 0.5 ns and 0.25 ns agree within 0.3 dB on hd2 and hd3 in both ranges at tt. At ff in the wide
* range hd2 and hd3 lie 6 dB and more under hd5 and still move with the step, by up to 9 dB, while
* the largest harmonic moves by 0.1 dB.
* Most time points lie just after the bit edges, where the default truncation tolerances hold the
* step at a few picoseconds. These tolerances take 70 % less CPU time and keep the tone and power
* figures (design notes, CPU time).
* KLU is left out. With the first bit held at DC the outputs start near the rails, and at ss, -40 C
* on the extracted core KLU found that operating point neither by gmin nor by source stepping, so
* ngspice fell back to a transient. The default solver finds it by gmin stepping at every corner.
.options reltol=1e-3 trtol=20 chgtol=1e-13
.tran 0.1n {tstop} 0 0.5n

.control
save v(outp) v(outn) v(xadc.xadcp.hold) v(xadc.xadcn.hold) v(vsup) i(vsup)
* Output PMOS operating point, only when the headroom run asks for it
if headroom gt 0.5
  save @n.xdut.xlowpass.xota.xopamp.xmoutp.nsg13_lv_pmos[vds] @n.xdut.xlowpass.xota.xopamp.xmoutp.nsg13_lv_pmos[vdss]
  save @n.xdut.xlowpass.xota.xopamp.xmoutn.nsg13_lv_pmos[vds] @n.xdut.xlowpass.xota.xopamp.xmoutn.nsg13_lv_pmos[vdss]
end
run
let tstart = 416*6.25e-9
let tstop = tstart + 2048*6.25e-9
let supply_power = -v(vsup)*i(vsup)
meas tran power_avg avg supply_power from=$&tstart to=$&tstop
let power_mw = power_avg*1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(outp) v(outn) v(xadc.xadcp.hold) v(xadc.xadcn.hold)
if headroom gt 0.5
  wrdata headroom.txt v(outp) v(outn) @n.xdut.xlowpass.xota.xopamp.xmoutp.nsg13_lv_pmos[vds] @n.xdut.xlowpass.xota.xopamp.xmoutp.nsg13_lv_pmos[vdss] @n.xdut.xlowpass.xota.xopamp.xmoutn.nsg13_lv_pmos[vds] @n.xdut.xlowpass.xota.xopamp.xmoutn.nsg13_lv_pmos[vdss]
end
.endc

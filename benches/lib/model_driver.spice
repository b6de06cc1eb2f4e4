BOUTS model terms: driver levels and edges under the network's load at one corner and sample
.include @HEADER@
.include @NETLIST@
.include @LIB@/bench_sources.spice

* SUPPLY AND CONTROLS
Vsup vdd 0 {vdd}
Vrange range 0 {range*vdd}
Vpd pd 0 0

* BITSTREAM
* The DC value of bit serves the level sweep, the PWL the edge run
@BITS@
Bbitb bitb 0 V = 1 - v(bit)
Xbits bit bitb bs bsb vdd bench_bits

* DRIVER AND NETWORK
* The core's nodes are held where the loop puts them, so the network loads the driver as in the
* circuit
Xdriver vdd 0 bs bsb pd dp dn bouts_driver
Cwdp dp 0 30f
Cwdn dn 0 30f
Vloadp dp dpload 0
Vloadn dn dnload 0
Xmfb vdd 0 dpload dnload inp inn outp outn range pd bouts_mfb
Voutp outp 0 @VCM@
Voutn outn 0 @VCM@
Vinp inp 0 @INPUT_CM@
Vinn inn 0 @INPUT_CM@

.control
set wr_singlescale
set wr_vecnames
dc vbit 0 1 1
wrdata levels.txt v(dp) v(dn) i(vloadp) i(vloadn)
tran 10p @EDGE_STOP@ 0 0.2n
wrdata driver.txt v(dp) v(dn)
.endc

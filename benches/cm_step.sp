BOUTS common-mode step at the core's sense ports

.include ../cells/bouts_mfb.spice
.include ../cells/bouts_ota.spice
.include ../cells/bouts_bias.spice
.include lib/adc_load.spice
.include lib/bench_sources.spice
.include lib/core_surroundings.spice

.param range=0
.param step=10m

* OUTPUTS TO THE CORE
Vdmp outp corep 0
Vdmn outn coren 0

* STEP AT THE SENSE PORTS
* Where the loop bench breaks the common-mode loop. The sensed common mode jumps by step at 200 ns,
* so the loop moves the outputs by -step.
Vcmp sensp outp PWL(0 0 200n 0 201n {step})
Vcmn sensn outn PWL(0 0 200n 0 201n {step})

.tran 0.05n 1u 0 0.5n

.control
save v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata cm_step.txt v(outp) v(outn)
.endc

.subckt adc_load in clk vss
XMsw in clk hold vss sg13_lv_nmos w=10u l=0.13u
XChold hold vss cap_cmim w=25.82u l=25.82u
.ends adc_load

* freq_counter in d_cosim, one measurement
* ============================================================================
* counter_cosim.sp    Co-simulation deck for the frequency counter
* ============================================================================

.include "$ROOT/benches/freq_counter_cosim.inc"

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param fosc=100k
.param tosc={1/fosc}
.param tdosc=3.1737u

vclk   clk_src 0 pulse(0 1.2 0 5n 5n 45n 100n)
rclk   clk_src clk 1k
vrst   rst_n   0 pwl(0 0 1u 0 1.005u 1.2)
vstart start   0 pwl(0 0 5u 0 5.005u 1.2)
vosc   osc     0 pulse(0 1.2 {tdosc} 10n 10n {tosc/2-10n} {tosc})

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------
xcounter clk rst_n start osc sdo sdo_valid done freq_counter_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 130u
wrdata counter_cosim.txt v(clk) v(sdo) v(sdo_valid) v(done)
.endc

.end

* ============================================================================
* freq_counter_cosim.inc    freq_counter in d_cosim with bridges
* ============================================================================
* The Icarus image is built by "make counter". d_cosim takes the inputs of the
* top module first and then its outputs, each group in declaration order, so
* the digital ports are [clk rst_n start osc] [sdo sdo_valid done].
*
* ngspice folds the sim_args path to lower case, so the image path must not
* contain capitals. A missing image is only a warning in ngspice, and the
* outputs then stay low.
*
* The input bridges switch at 0.6 V with no band between the thresholds,
* because an unknown level on clk would look like an extra clock edge. That
* serves 1.08 V to 1.32 V logic as well as a 2.5 V clock. Bridge delays are
* set to 1 ns explicitly, the same as the XSPICE default.

.subckt freq_counter_cosim clk rst_n start osc sdo sdo_valid done

* Inputs
ain [clk rst_n start osc] [clk_d rst_n_d start_d osc_d] counter_in
.model counter_in adc_bridge (in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)

* Counter logic
acounter [clk_d rst_n_d start_d osc_d] [sdo_d sdo_valid_d done_d] counter_logic
.model counter_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/freq_counter.vvp"]

* Outputs
aout [sdo_d sdo_valid_d done_d] [sdo sdo_valid done] counter_out
.model counter_out dac_bridge (out_low=0 out_high=1.2 out_undef=0.6 t_rise=5n t_fall=5n)

.ends freq_counter_cosim

* ----------------------------------------------------------------------------
* Same counter with its 10 MHz clock made inside XSPICE
* ----------------------------------------------------------------------------
* A digital clock leaves the analog solver free of 2e7 edges a second, which
* otherwise set the time step of a whole-filter transient. The first rising
* edge is at 50 ns and every 100 ns after.

.subckt freq_counter_clocked rst_n start osc sdo sdo_valid done

aclk  clkctl clk_d counter_clock
vclkctl clkctl 0 0
.model counter_clock d_osc (cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5
+ init_phase=180 rise_delay=1n fall_delay=1n)

ain [rst_n start osc] [rst_n_d start_d osc_d] counter_in
.model counter_in adc_bridge (in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)

acounter [clk_d rst_n_d start_d osc_d] [sdo_d sdo_valid_d done_d] counter_logic
.model counter_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/freq_counter.vvp"]

aout [sdo_d sdo_valid_d done_d] [sdo sdo_valid done] counter_out
.model counter_out dac_bridge (out_low=0 out_high=1.2 out_undef=0.6 t_rise=5n t_fall=5n)

.ends freq_counter_clocked

* controller input register as the decision's load
XBq q_b Q VDD 0 sg13g2_buf_1

* controller in Icarus
Ain [clk rst_n q_b mode_pin word7 word6 word5 word4 word3 word2 word1 word0]
+ [clk_l rst_l q_l mode_l w7 w6 w5 w4 w3 w2 w1 w0] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n)
Actrl [clk_l rst_l q_l mode_l w7 w6 w5 w4 w3 w2 w1 w0] [smp_l latr_l azr_l wake_l dout_l] controller
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl/farwake_ctrl_cosim.vvp"] delay=0.1n)
Aout [smp_l latr_l azr_l wake_l dout_l] [smp latr azr wake_c dout_c] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

.ic v(Q)=0 v(xafe.QB)={vdd}
* reltol is left at its default: at 1e-4 the operating point fails once the dac bridges are in.
* rshunt lets the slow corner's operating point converge with the latch started by .ic.
* The deck that includes this sets the integration method.
.options rshunt=1e12

controller co-simulation with d_cosim and Icarus

* supply, clock and reset
Vdd VDD 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 124n 250n)
Rclk clk_src clk_a 1k
Cclk clk_a 0 20f
Vrst rst_src 0 PWL(0 0 300n 0 301n {vdd})
Rrst rst_src rst_a 1k
Crst rst_a 0 20f

* slicer decisions: two zero bits, then 0xB4 at 1 Mb/s, bit edges 90 ns after a rising clock edge
Vq q_src 0 PWL(0 0 2589.5n 0 2590.5n {vdd} 3589.5n {vdd} 3590.5n 0 4589.5n 0 4590.5n {vdd}
+ 6589.5n {vdd} 6590.5n 0 7589.5n 0 7590.5n {vdd} 8589.5n {vdd} 8590.5n 0)
Rq q_src q_a 1k
Cq q_a 0 20f

* mode and word pins, the 8-bit mode
Vword word_hi 0 {vdd}

* to the digital domain
Aclk [clk_a rst_a q_a 0 word_hi 0 word_hi word_hi 0 word_hi 0 0]
+ [clk rst_n q mode word7 word6 word5 word4 word3 word2 word1 word0] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n)

* controller
Actrl [clk rst_n q mode word7 word6 word5 word4 word3 word2 word1 word0]
+ [smp latr azr wake dout] controller
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl/farwake_ctrl_cosim.vvp"] delay=0.1n)

* back to analog through kit buffers
Aout [smp latr azr wake dout] [smp_d latr_d azr_d wake_d dout_d] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
XBsmp smp_b smp_d VDD 0 sg13g2_buf_1
XBlatr latr_b latr_d VDD 0 sg13g2_buf_1
XBazr azr_b azr_d VDD 0 sg13g2_buf_1
XBwake wake_b wake_d VDD 0 sg13g2_buf_1
XBdout dout_b dout_d VDD 0 sg13g2_buf_1
Csmp smp_b 0 5f
Clatr latr_b 0 5f
Cazr azr_b 0 5f
Cwake wake_b 0 5f
Cdout dout_b 0 5f

.control
set num_threads=1
save wake_b smp_b latr_b azr_b vdd
tran 0.5n 11.5u
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran smp_high find v(smp_b) at=5.0625u
meas tran latr_high find v(latr_b) at=5.0625u
meas tran azr_high find v(azr_b) at=5.0625u
meas tran smp_low find v(smp_b) at=5.1875u
meas tran latr_low find v(latr_b) at=5.1875u
meas tran azr_low find v(azr_b) at=5.1875u
let phases = (smp_high gt half) and (latr_high lt half) and (azr_high lt half) and (smp_low lt half) and (latr_low gt half) and (azr_low gt half)
echo "phases_ok = $&phases"
meas tran wake_end find v(wake_b) at=11.4u
let woke = wake_end gt half
echo "wake = $&woke"
if woke
  meas tran wake_rise when v(wake_b)=$&half rise=1
  let wake_ns = wake_rise * 1e9
  echo "wake_time_ns = $&wake_ns"
end
.endc
.end

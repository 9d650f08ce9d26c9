controller as kit standard cells, Manchester word record and supply current

.include $ROOT/build/ctrl/farwake_ctrl_gates.spice

* supplies: the controller has its own source so that its current is read alone
Vdd VDD 0 {vdd}
Vctrl VDDC 0 {vdd}

* clock, reset, mode and word pins
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 124n 250n)
Rclk clk_src clk 1k
Vrst rst_src 0 PWL(0 0 300n 0 301n {vdd})
Rrst rst_src rst_n 1k
Vword word_hi 0 {vdd}

* slicer decisions: no carrier until 2.59 us, then 0xB4 Manchester-coded in chips of 1 us,
* chip edges 90 ns after a rising clock edge
Vq q_src 0 PWL(0 0 2589.5n 0 2590.5n {vdd} 3589.5n {vdd} 3590.5n 0 5589.5n 0 5590.5n {vdd}
+ 7589.5n {vdd} 7590.5n 0 8589.5n 0 8590.5n {vdd} 9589.5n {vdd} 9590.5n 0 11589.5n 0
+ 11590.5n {vdd} 13589.5n {vdd} 13590.5n 0 15589.5n 0 15590.5n {vdd} 16589.5n {vdd} 16590.5n 0
+ 17589.5n 0 17590.5n {vdd} 18589.5n {vdd} 18590.5n 0)
Rq q_src q 1k

Xctrl clk rst_n q word_hi word_hi 0 word_hi word_hi 0 word_hi 0 0 smp latr azr wake dout VDDC 0
+ farwake_ctrl_gates

* next stage: the top level's kit buffers
XBsmp smp_b smp VDD 0 sg13g2_buf_1
XBlatr latr_b latr VDD 0 sg13g2_buf_1
XBazr azr_b azr VDD 0 sg13g2_buf_1
XBwake wake_b wake VDD 0 sg13g2_buf_1
XBdout dout_b dout VDD 0 sg13g2_buf_1
Csmp smp_b 0 5f
Clatr latr_b 0 5f
Cazr azr_b 0 5f
Cwake wake_b 0 5f
Cdout dout_b 0 5f

* the kit's MOS models stop at the clock edges with 'timestep too small' under the default
* trapezoidal settings
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save wake_b vctrl#branch vdd
tran 5n 19.5u
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran ctrl_avg avg vctrl#branch from=1u to=4u
let idd_ua = -ctrl_avg * 1e6
echo "idd_ua = $&idd_ua"
meas tran word_avg avg vctrl#branch from=2.59u to=18.59u
let idd_word_ua = -word_avg * 1e6
echo "idd_word_ua = $&idd_word_ua"
meas tran wake_end find v(wake_b) at=19.4u
let woke = wake_end gt half
echo "wake = $&woke"
if woke
  meas tran wake_rise when v(wake_b)=$&half rise=1
  let wake_ns = wake_rise * 1e9
  echo "wake_time_ns = $&wake_ns"
end
.endc
.end

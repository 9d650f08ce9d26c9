* whole circuit around the controller, for the word, carrier-free and current records
* the deck sets amp100 (carrier per pin, V), word_value, mode_value, range_value and the envelope source Venv,
* and connects a controller to clk, rst_n, Q, mode_pin, word7 to word0, smp, latr, azr, wake_c and dout_c

* supply and reference current
Vdd VDD 0 {vdd}
Iref 0 IREF 1u
Rref IREF 0 100meg

* 4 MHz clock, rising edges at k x 250 ns, and reset released between edges
Vclk clk_src 0 PULSE(0 {vdd} 250n 0.5n 0.5n 124.5n 250n)
Rclk clk_src clk 1k
Cclk clk 0 10f
Vrst rst_src 0 PWL(0 0 400n 0 401n {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 10f

* word and mode pins, from the deck's word_value and mode_value, and the middle threshold code
Vword7 word7 0 {vdd * (floor(word_value / 128) - 2 * floor(word_value / 256))}
Vword6 word6 0 {vdd * (floor(word_value / 64) - 2 * floor(word_value / 128))}
Vword5 word5 0 {vdd * (floor(word_value / 32) - 2 * floor(word_value / 64))}
Vword4 word4 0 {vdd * (floor(word_value / 16) - 2 * floor(word_value / 32))}
Vword3 word3 0 {vdd * (floor(word_value / 8) - 2 * floor(word_value / 16))}
Vword2 word2 0 {vdd * (floor(word_value / 4) - 2 * floor(word_value / 8))}
Vword1 word1 0 {vdd * (floor(word_value / 2) - 2 * floor(word_value / 4))}
Vword0 word0 0 {vdd * (word_value - 2 * floor(word_value / 2))}
Vmode mode_pin 0 {vdd * mode_value}
* threshold range pin of the front end: 0 fine, 1 coarse
Vrange range_src 0 {vdd * range_value}
Rrange range_src RANGE 1k
Vhigh pin_high 0 {vdd}
Rthr2 pin_high THR2 1k
Rthr1 0 THR1 1k
Rthr0 0 THR0 1k

* antiphase 100 MHz OOK carrier through the matching network's output impedance
* (1.1 kOhm a pin at 2.4 GHz) and a dc block, since VB biases the gates.
* The block is the network's 201 fF series cap, so the gates' common mode moves as in the
* rf bench and the gate dip, the DET overshoot and the replica tail are kept.
Bcarp carp 0 V = {amp100} * sin(2 * pi * 100e6 * time) * v(env)
Bcarn carn 0 V = -{amp100} * sin(2 * pi * 100e6 * time) * v(env)
Rsrcp carp carp_r 1.1k
Rsrcn carn carn_r 1.1k
Cblkp carp_r RFP 201f
Cblkn carn_r RFN 201f

Xafe RFP RFN IREF smp latr azr THR2 THR1 THR0 RANGE Q VDD 0 farwake_afe

* output pins through kit buffers
XBwake wake wake_c VDD 0 sg13g2_buf_1
XBdout dout dout_c VDD 0 sg13g2_buf_1
Cwake wake 0 10f
Cdout dout 0 10f

carrier-free 10 us record of the whole circuit, the controller in Icarus

.param amp100=0
Venv env 0 0

.include $ROOT/cells/farwake.spice
.include $ROOT/benches/whole.inc
.include $ROOT/benches/record.inc
.include $ROOT/benches/record_noise.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk latr dout wake vdd
tran 0.2n 12.09u 0 1n
wrdata quiet.dat v(clk) v(latr) v(dout) v(wake)
meas tran supply find v(vdd) at=12.08u
meas tran wake_end find v(wake) at=12.08u
let wake = wake_end gt 0.5 * supply
echo "wake = $&wake"
.endc
.end

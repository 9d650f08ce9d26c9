yosys -import

# abc hangs on a long temporary path
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/ctrl

read_liberty -lib $liberty
read_slang rtl/farwake_ctrl.sv --top farwake_ctrl
hierarchy -check -top farwake_ctrl
synth -top farwake_ctrl -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants and port aliases
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# A phase request is glitch-free only while its logic back to the flops is one XOR-type cell
# and at most one inverter, so stop here if the mapping has split it. abc may put latr behind
# an inverter because take also reads it.
foreach phase {smp latr azr} {
    select -set cone w:$phase {%ci*:-sg13g2_dfrbpq_1[Q]} t:* %i
    select -assert-count 1 @cone t:sg13g2_xor2_1 t:sg13g2_xnor2_1 %u %i
    select -assert-max 1 @cone t:sg13g2_inv_1 %i
    select -assert-none @cone t:sg13g2_xor2_1 t:sg13g2_xnor2_1 t:sg13g2_inv_1 %u %u %d
}

tee -o build/ctrl/farwake_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr build/ctrl/farwake_ctrl.v

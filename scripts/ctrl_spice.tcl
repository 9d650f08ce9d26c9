yosys -import

lassign $argv netlist spice

# Liberty lists each cell's pins in its own order, so the netlist is read over port stubs of the
# kit's Verilog models, whose order is that of the SPICE subcircuits. The models themselves do
# not parse in Yosys.
set handle [open $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v]
set models [read $handle]
close $handle

set stubs ""
foreach model [lrange [split [string map {endmodule \x01} $models] \x01] 0 end-1] {
    if {![regexp {\mmodule\s+(\w+)\s*\(([^)]*)\)\s*;} $model - name ports]} {
        error "unreadable cell model: [string range [string trim $model] 0 60]"
    }
    set declarations [regexp -all -inline -line {^\s*(?:input|output|inout)\s[^;]*;} $model]
    append stubs "module $name ($ports);\n[join $declarations \n]\nendmodule\n"
}
set stub_file [file rootname $spice]_kit_ports.v
set handle [open $stub_file w]
puts -nonewline $handle $stubs
close $handle

read_verilog -lib $stub_file
read_verilog $netlist
hierarchy -check -auto-top

# with no top module, write_spice writes the design as a subcircuit
setattr -mod -unset top *
write_spice -big_endian -pos VDD -neg VSS $spice

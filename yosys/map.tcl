lassign $argv library design netlist
set expected [lrange $argv 3 end]

# read
yosys read_liberty -lib $library
if {[file extension $design] eq ".il"} {
    yosys read_rtlil $design
} else {
    yosys read_verilog -sv $design
}

# synthesise without abc
# the latch in the design is intended and is logged as info. Yosys 0.69 synth takes -latches auto,
# but its proc then refuses that value.
yosys synth -top mapping_top -flatten -noabc -latches info

# map storage cells
yosys select -set logic_inverters {t:$_NOT_}
yosys dfflibmap -liberty $library
yosys hierarchy -check
yosys check
yosys stat

# no internal storage cell left
# dfflibmap leaves some types, such as async-load flip-flops, in place without a message
yosys log "check: no unmapped flip-flop, latch or memory"
yosys select -assert-none \
    {t:$_FF_} {t:$_DFF_*} {t:$_DFFE_*} {t:$_SDFF_*} {t:$_SDFFE_*} {t:$_SDFFCE_*} {t:$_DFFSR_*} {t:$_DFFSRE_*} \
    {t:$_ALDFF_*} {t:$_ALDFFE_*} {t:$_DLATCH_*} {t:$_DLATCHSR_*} {t:$_SR_*} \
    {t:$ff} {t:$dff} {t:$dffe} {t:$adff} {t:$adffe} {t:$sdff} {t:$sdffe} {t:$sdffce} {t:$dffsr} {t:$dffsre} \
    {t:$aldff} {t:$aldffe} {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$sr} {t:$mem*}

# the design uses each cell's own polarities, and an inverter added here points to a wrong clock, clear,
# enable or output in the library
yosys log "check: no inverter added by the mapping"
yosys select -assert-none {t:$_NOT_} @logic_inverters %d

# expected cells
foreach cell $expected {
    yosys log "check: at least one $cell"
    yosys select -assert-min 1 t:$cell
}

yosys write_verilog -noattr $netlist
yosys log "mapping check passed"

read_db $::env(CTRL_ODB)
set block [ord::get_db_block]

drt::check_drc -output_file $::env(CTRL_DRC_REPORT)

check_antennas

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial]} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted nets $unrouted"

# logic cells, without fill and tap cells
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} {
        incr cells
    }
}
puts "logic cells $cells"
report_design_area
puts "end of layout report"

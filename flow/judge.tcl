# Judge of the finished flow at one Liberty corner, one corner a session
# (benches/flow.py runs it once for slow, once for fast, once for the power at
# typical). Environment:
#   ADSTEER_LIB   the one Liberty of this session
#   ADSTEER_ODB   the flow's 6_final.odb
#   ADSTEER_RCX   OpenRCX rules of the kit (max at slow, min at fast, nom at typical)
#   ADSTEER_SDC   flow/adsteer_tx.sdc
#   ADSTEER_OUT   folder for this session's reports
#   ADSTEER_TAG   name of the session (slow, fast, typical), used in file names
#   ADSTEER_MODE  "timing" (DRC count, unrouted nets, slacks, derate read back,
#                 the reports of unconstrained endpoints and of the parasitic
#                 annotation) or "power" (report_power with the activity below)
# Both modes time the SPEF that the session's own extraction wrote
# (ADSTEER_OUT/ADSTEER_TAG.spef), read back into the timer.
# Prints `name = number` lines and writes reports into ADSTEER_OUT; benches/flow.py
# reads them. Any error stops openroad with a non-zero exit (-exit and Tcl's own
# error handling).

set tag  $::env(ADSTEER_TAG)
set out  $::env(ADSTEER_OUT)
set mode $::env(ADSTEER_MODE)

read_liberty $::env(ADSTEER_LIB)
read_db $::env(ADSTEER_ODB)
set block [ord::get_db_block]

if {$mode eq "timing"} {
    # Route DRC, before extract_parasitics in this session (after it the
    # checker reported false markers). benches/flow.py counts the markers.
    drt::check_drc -output_file [file join $out drc_$tag.rpt]

    # Unrouted nets: signal nets with two or more terminals and no wire.
    set unrouted 0
    set signal_nets 0
    foreach net [$block getNets] {
        if {[$net getSigType] ne "SIGNAL"} continue
        set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$terms < 2} continue
        incr signal_nets
        if {[$net getWire] eq "NULL"} { incr unrouted }
    }
    puts "signal_nets = $signal_nets"
    puts "unrouted_nets = $unrouted"
}

# Parasitics from the routed wires with the kit's own OpenRCX rules, written as
# SPEF and read back as the stock final_report.tcl does: extract_parasitics alone
# leaves the timer without them (it timed the nets as wire-less pins).
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ADSTEER_RCX)
set spef [file join $out $tag.spef]
write_spef $spef
read_spef $spef

# The SDC as the flow's last stages read it: the tree is built, so port budgets
# count from the mean clock arrival. The SDC's set_load comes after the SPEF was
# read, and a load set after it is timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(ADSTEER_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

if {$mode eq "timing"} {
    # 5 % on-chip-variation derate on cells and nets (no flag covers both).
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    puts "setup_slack_ns = [worst_slack -max]"
    puts "hold_slack_ns = [worst_slack -min]"
    report_checks -path_delay max -group_path_count 5 -format end > [file join $out setup_$tag.rpt]
    report_checks -path_delay min -group_path_count 5 -format end > [file join $out hold_$tag.rpt]
    report_checks -path_delay max > [file join $out setup_path_$tag.rpt]
    report_checks -path_delay min > [file join $out hold_path_$tag.rpt]
    # Endpoints that no check reaches (benches/flow.py fails on any).
    check_setup -verbose -unconstrained_endpoints > [file join $out unconstrained_$tag.rpt]
    # The serialiser interface (tx_data against the falling edge of clk_load) and
    # the word-to-load crossing, for the record (benches/flow.py prints them).
    report_checks -path_delay max -digits 4 -to [get_ports {tx_data[*]}] > [file join $out tx_setup_$tag.rpt]
    report_checks -path_delay min -digits 4 -to [get_ports {tx_data[*]}] > [file join $out tx_hold_$tag.rpt]
    report_checks -path_delay max -digits 4 -from [get_clocks clk_word] -to [get_clocks clk_load] > [file join $out cross_setup_$tag.rpt]
    report_checks -path_delay min -digits 4 -from [get_clocks clk_word] -to [get_clocks clk_load] > [file join $out cross_hold_$tag.rpt]

    # Annotation: the drivers whose nets carry no parasitics from the SPEF, and
    # the number of loads on the net of every driver pin (instance outputs and
    # input ports, named as the timer names them), from which benches/flow.py
    # counts the unannotated drivers of nets with a load.
    report_parasitic_annotation -report_unannotated > [file join $out annotation_$tag.rpt]
    set fh [open [file join $out drivers_$tag.txt] w]
    puts $fh "# driver pin and the loads on its net (flow/judge.tcl, session $tag)"
    set drivers [get_pins -hierarchical *]
    foreach port [get_ports *] { lappend drivers [sta::get_port_pin $port] }
    set counted 0
    foreach pin $drivers {
        if {![$pin is_driver]} continue
        set loads 0
        if {[$pin net] ne "NULL" || [$pin is_top_level_port]} {
            set it [$pin connected_pin_iterator]
            while {[$it has_next]} {
                if {[[$it next] is_load]} { incr loads }
            }
            $it finish
        }
        puts $fh "[get_full_name $pin] $loads"
        incr counted
    }
    puts $fh "# end: $counted driver pins"
    close $fh

    # The derate read back: the latency of the rising clock arrival at every
    # register's clock pin (cells and nets of the tree), late and early, with the
    # derate as set, then with it removed; the derate set again afterwards. The
    # latency counts from the clock's source edge that the arrival comes from: a
    # falling-edge register's clock pin rises, through an inverter, with its
    # clock's falling edge, half a period after the rising one.
    proc rise_arrival {pin side} {
        sta::worst_slack_cmd max
        set path [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] rise $side]
        if {$path eq "NULL"} { return "" }
        if {![regexp {^\S+ \S+ \S+ (\S+) ([v^]) \(clock (?:prop|ideal)\)} [$path tag] -> clock mark]} {
            error "derate read-back: no clock edge in the path tag [$path tag]"
        }
        set edge [expr {$mark eq "^" ? "rise" : "fall"}]
        return [expr {[$path arrival] - [[sta::find_clock $clock] time $edge]}]
    }
    set pins [sta::all_registers -clock_pins]
    set derated {}
    foreach pin $pins { lappend derated [list [rise_arrival $pin max] [rise_arrival $pin min]] }
    unset_timing_derate
    set plain {}
    foreach pin $pins { lappend plain [list [rise_arrival $pin max] [rise_arrival $pin min]] }
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    set late_pct ""
    set early_pct ""
    set counted 0
    foreach d $derated p $plain {
        lassign $d dmax dmin
        lassign $p pmax pmin
        if {$dmax eq "" || $pmax eq "" || $dmin eq "" || $pmin eq ""} continue
        if {$pmax <= 0 || $pmin <= 0} continue
        set l [expr {100.0 * ($dmax / $pmax - 1.0)}]
        set e [expr {100.0 * (1.0 - $dmin / $pmin)}]
        set late_pct  [expr {$late_pct  eq "" ? $l : min($late_pct, $l)}]
        set early_pct [expr {$early_pct eq "" ? $e : min($early_pct, $e)}]
        incr counted
    }
    if {!$counted} { error "derate read-back: no register clock pin with a clock arrival" }
    puts "derate_pins = $counted"
    puts [format "derate_late_pct = %.6f" $late_pct]
    puts [format "derate_early_pct = %.6f" $early_pct]
    puts "setup_slack_readback_ns = [worst_slack -max]"

    # Size of the result.
    set cells 0
    set logic_cells 0
    foreach inst [$block getInsts] {
        incr cells
        set master [[$inst getMaster] getName]
        if {![regexp {tapvpwrvgnd|__fill_|__decap_|__fakediode|__diode_} $master]} { incr logic_cells }
    }
    set dbu [$block getDbUnitsPerMicron]
    set core [$block getCoreArea]
    puts "instances = $cells"
    puts "cell_count = $logic_cells"
    puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
} else {
    # Switching activity (densities in transitions per ns, the Liberty's time
    # unit): the data word random, 0.5 transitions a bit per word clock
    # (0.0625 /ns); the register bus, the detectors and rst_n quiet (rst_n held high).
    # The clocks take two transitions a period from their own create_clock:
    # both are primary ports, no divided clock, and OpenSTA refuses an
    # activity on a clock port (STA-0310).
    set_power_activity -input -density 0.0625 -duty 0.5
    set_power_activity -input_ports [get_ports {reg_addr[*] reg_wdata[*] reg_we dd_up dd_up90 sd_up[*]}] -density 0.0 -duty 0.0
    set_power_activity -input_ports [get_ports rst_n] -density 0.0 -duty 1.0
    report_power > [file join $out power_$tag.rpt]
}

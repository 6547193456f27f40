# ----------------------------------------------------------------------------
# search_flow_sta.tcl  Routed band search slack at one Liberty corner
# ----------------------------------------------------------------------------
proc figure {name value} {
    puts "figure $name $value"
}

proc check_annotation {} {
    sta::with_output_to_variable text {
        report_parasitic_annotation -report_unannotated
    }
    set block [ord::get_db_block]
    set section ""
    foreach line [split $text "\n"] {
        if {[regexp {^Found (\d+) (partially )?unannotated drivers} $line -> count partial]} {
            set section [expr {$partial eq "" ? "whole" : "partial"}]
            if {$section eq "partial" && $count != 0} {
                error "$count drivers are partly missing from the SPEF"
            }
            continue
        }
        set pin [string trim $line]
        if {$pin eq ""} {
            continue
        }
        if {$section ne "whole"} {
            error "unexpected line in the annotation report: $line"
        }

        # a driver on no net or on a net with no load, such as a clock tree
        # dummy load, has nothing to annotate
        set iterm [$block findITerm $pin]
        if {$iterm eq "NULL"} {
            error "unannotated driver $pin is not an instance pin"
        }
        set net [$iterm getNet]
        if {$net ne "NULL" && ([$net getITermCount] > 1 || [$net getBTermCount] > 0)} {
            error "net of $pin has loads but no parasitics"
        }
    }
    if {$section eq ""} {
        error "annotation report has no count line"
    }
}

if {[catch {
    # Design at one corner
    read_liberty $::env(SEARCH_LIBERTY)
    read_db      $::env(SEARCH_ODB)
    read_sdc     $::env(SEARCH_SDC)
    set_propagated_clock [all_clocks]
    read_spef    $::env(SEARCH_SPEF)

    set_timing_derate -early 0.95
    set_timing_derate -late  1.05

    # Inputs to the figures
    check_annotation
    if {![check_setup -verbose]} {
        error "check_setup reports unconstrained or unclocked logic"
    }

    # Figures
    set setup [worst_slack -max]
    set hold  [worst_slack -min]
    foreach slack [list $setup $hold] {
        if {abs($slack) > 1e3} {
            error "no constrained path gives a slack"
        }
    }
    figure library     [get_name [lindex [get_libs *] 0]]
    figure instances   [llength [get_cells *]]
    figure setup_slack [format %.4f $setup]
    figure hold_slack  [format %.4f $hold]
    report_checks -path_delay max -group_path_count 1 -digits 3
    report_checks -path_delay min -group_path_count 1 -digits 3
} message]} {
    puts stderr "search_flow_sta: $message"
    exit 1
}
exit 0

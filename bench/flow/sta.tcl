# OpenSTA on the routed logic at one Liberty corner (the flow bench, bench/flow/run.sh):
#   sta -no_init -exit bench/flow/sta.tcl
# with, in the environment:
#   STA_CORNER   slow or fast (the report's name for it)
#   STA_LIBS     that corner's Liberty files, as the flow lists them, and no other corner's
#   STA_NETLIST  the flow's routed netlist (6_final.v)
#   STA_SPEF     its parasitics, extracted by the flow's OpenRCX (6_final.spef)
#   STA_SDC      bench/flow/bosring_ctrl.sdc
# One corner a session, as sign-off times a block: with both corners in one session OpenSTA maps
# the fast library's arcs onto the slow one's, and asap7's fast SIMPLE library has XOR and XNOR
# arcs that the slow one lacks (STA-1111 in the flow's own logs).
# Lines for run.sh, each 'sta: NAME VALUE', all printed by OpenSTA's own commands or counts:
#   check_setup          1 when check_setup -verbose found anything (unconstrained endpoints,
#                        unclocked registers, loops, ...), else 0
#   unannotated_loaded   drivers without parasitics whose net has a load (those with no load,
#                        unused half-adder outputs and the tree's dummy loads, need none)
#   worst slack max/min  report_worst_slack -max (setup, recovery, the SDC's bounds) and -min
#                        (hold, removal), ps
#   max slew/cap/fanout violation count   pins that report_check_types -violators lists
#   analog_out_ps        the latest arrival at an analog output, from the clk_ref port's edge
#   analog_out_early_ps  the earliest (the outputs that move together on one edge spread between)
#   done                 the script reached its end
# and then the reports themselves, for a reader.
foreach v {STA_CORNER STA_LIBS STA_NETLIST STA_SPEF STA_SDC} {
  if {![info exists ::env($v)]} { puts "sta: missing $v"; exit 1 }
}
foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_verilog $::env(STA_NETLIST)
link_design bosring_ctrl
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
puts "sta: corner $::env(STA_CORNER)"

# check_setup returns 1 when it found nothing to warn of
sta::redirect_string_begin
set clean [check_setup -verbose]
set text [sta::redirect_string_end]
puts "sta: check_setup [expr {$clean ? 0 : 1}]"
if {!$clean} { puts $text }

# drivers the SPEF did not annotate: only those that drive something matter
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set text [sta::redirect_string_end]
set loaded 0
set listing 0
foreach line [split $text "\n"] {
  if {[regexp {unannotated drivers} $line]} { set listing 1; continue }
  if {[regexp {partially unannotated} $line]} {
    set listing 0
    if {[regexp {Found ([0-9]+)} $line -> n] && $n > 0} { incr loaded $n }
    continue
  }
  set name [string trim $line]
  if {$listing && $name ne ""} {
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net ne "" && $net ne "NULL"
        && [llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0} {
      incr loaded
      puts "sta: unannotated and loaded: $name"
    }
  }
}
puts "sta: unannotated_loaded $loaded"

report_worst_slack -max
report_worst_slack -min
# each limit's violators as report_check_types lists them, one line a pin
foreach {check name} {-max_slew slew -max_capacitance cap -max_fanout fanout} {
  sta::redirect_string_begin
  report_check_types $check -violators
  set text [sta::redirect_string_end]
  puts "sta: max $name violation count [regexp -all -line {\(VIOLATED\)$} $text]"
}

set analog_out [get_ports {band* cp_en pfd_rst force_mid vtoi_fast ring_en div_rst lock fail}]
# (a path end lives only until the next find_timing_paths: read each before the next search)
set late [lindex [find_timing_paths -path_delay max -to $analog_out -sort_by_slack] 0]
puts "sta: analog_out_ps [sta::format_time [[$late path] arrival] 1]"
set early [lindex [find_timing_paths -path_delay min -to $analog_out -sort_by_slack] 0]
puts "sta: analog_out_early_ps [sta::format_time [[$early path] arrival] 1]"
puts "sta: done"

puts "\n==== report_tns"
report_tns
puts "\n==== report_check_types -max_slew -max_capacitance -max_fanout -violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "\n==== report_checks -path_delay max, the worst path of each group"
report_checks -path_delay max -fields {slew cap fanout} -digits 1
puts "\n==== report_checks -path_delay min, the worst path of each group"
report_checks -path_delay min -fields {slew cap fanout} -digits 1
puts "\n==== the crossings and the asynchronous inputs (the SDC's bounds)"
report_checks -from [get_clocks fb] -to [get_clocks clk_ref] -format end -group_path_count 20
report_checks -from [get_clocks clk_ref] -to [get_clocks fb] -format end -group_path_count 20
report_checks -from [get_ports {rst_n sleep pd_wide ref_lost}] -format end -group_path_count 10
puts "\n==== the analog outputs, from the clk_ref port"
report_checks -to $analog_out -format end -group_path_count 20
report_checks -to $analog_out -format end -group_path_count 20 -path_delay min

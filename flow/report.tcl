# One Liberty corner a session, so that no clock latency mixes two corners.
# FLOW_CORNER names the corner: slow or fast for timing, typ for power with fdiv at the
# reference rate it runs at in lock.
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

switch $corner {
  slow { set lib sg13g2_stdcell_slow_1p08V_125C.lib }
  fast { set lib sg13g2_stdcell_fast_1p32V_m40C.lib }
  typ  { set lib sg13g2_stdcell_typ_1p20V_25C.lib }
  default { error "unknown corner $corner" }
}

read_liberty $platform/lib/$lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc figure { name value } {
  puts "$name = $value"
}

if { $corner eq "typ" } {
  create_clock -name fdiv -period 8.0 [get_ports fdiv]
  set_propagated_clock [get_clocks fdiv]
  report_power
  exit
}

# timing
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
figure setup_slack_ns [format %.4f [sta::worst_slack -max]]
figure hold_slack_ns [format %.4f [sta::worst_slack -min]]
figure setup_endpoints_failing [sta::endpoint_violation_count max]
figure hold_endpoints_failing [sta::endpoint_violation_count min]

# A crossing with no declared exception is still a register check between two clocks, and
# one that leaves a flop directly can meet even the 1 ns between clk_ref's and fdiv's edges.
set undeclared {}
foreach launch [all_clocks] {
  foreach capture [all_clocks] {
    if { $launch eq $capture } {
      continue
    }
    foreach min_max {max min} {
      foreach path_end [find_timing_paths -from $launch -to $capture -path_delay $min_max \
                          -group_path_count 10000 -endpoint_path_count 1] {
        if { [$path_end is_check] } {
          set endpoint [get_full_name [[$path_end path] pin]]
          puts "undeclared crossing [get_name $launch] to [get_name $capture] at $endpoint"
          lappend undeclared $endpoint
        }
      }
    }
  }
}
figure undeclared_crossings [llength [lsort -unique $undeclared]]

if { $corner ne "slow" } {
  exit
}

# routing, once
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
figure unrouted_nets $unrouted
figure antenna_nets [check_antennas -report_violating_nets]

# size
set cells 0
foreach inst [$block getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr cells
  }
}
figure cells $cells
report_design_area

# Bundling margins of the routed elv_pipe2 with its SPEF, at one corner:
#   CORNER=ss sta -no_init -exit glue/bundling.tcl
# RESULTS names the flow's results folder and ELV_LIBS the folder of our Liberty, as in glue/config.mk.

# SETTINGS
set glue [file dirname [file normalize [info script]]]
set root [file dirname $glue]
set corner [expr {[info exists ::env(CORNER)] ? $::env(CORNER) : "ss"}]
set ours [expr {[info exists ::env(ELV_LIBS)] ? $::env(ELV_LIBS) : "$root/lib"}]
set results [expr {[info exists ::env(RESULTS)] ? $::env(RESULTS) : "$root/build/glue/results/ihp-sg13g2/elv_pipe2/base"}]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
array set libraries [list \
	tt [list $kit/sg13g2_stdcell_typ_1p20V_25C.lib $ours/elvimo_tt_1p20V_25C.lib] \
	ss [list $kit/sg13g2_stdcell_slow_1p08V_125C.lib $ours/elvimo_ss_1p08V_125C.lib]]
if {![info exists libraries($corner)]} {
	puts stderr "bundling: unknown corner '$corner' (tt or ss)"
	exit 1
}
foreach file [concat $libraries($corner) $results/6_final.v $results/6_final.spef] {
	if {![file readable $file]} {
		puts stderr "bundling: cannot read $file"
		exit 1
	}
}

# DESIGN
foreach library $libraries($corner) {
	read_liberty $library
}
read_verilog $results/6_final.v
link_design elv_pipe2
read_spef $results/6_final.spef
# the SDC bounds paths between internal pins, which OpenSTA warns about and times all the same
suppress_msg 1551 1554
read_sdc $glue/elv_pipe2.sdc

# PATH SUMS
# A step is a pin or port and the transition that arrives there. Every arc on these paths is checked
# edge by edge, because OpenSTA does not carry an unclocked arrival through a latch.
proc node {name} {
	set pin [get_pins -quiet $name]
	if {$pin eq ""} {
		set pin [get_ports -quiet $name]
	}
	if {$pin eq ""} {
		puts stderr "bundling: no pin or port $name in the routed netlist"
		exit 1
	}
	return $pin
}

proc arc {from to min_max transition} {
	set edges [get_timing_edges -from [node $from] -to [node $to]]
	if {$edges eq ""} {
		puts stderr "bundling: no timing arc from $from to $to, so the routed netlist differs from glue/elv_pipe2.v"
		exit 1
	}
	set worst ""
	foreach edge $edges {
		set delay [get_property $edge delay_${min_max}_$transition]
		if {$worst eq "" || ($min_max eq "max" && $delay > $worst) || ($min_max eq "min" && $delay < $worst)} {
			set worst $delay
		}
	}
	return $worst
}

proc path {min_max steps} {
	set total 0.0
	for {set index 1} {$index < [llength $steps]} {incr index} {
		lassign [lindex $steps [expr {$index - 1}]] from
		lassign [lindex $steps $index] to transition
		set total [expr {$total + [arc $from $to $min_max $transition]}]
	}
	return $total
}

proc latest {values} {
	return [tcl::mathfunc::max {*}$values]
}

proc earliest {values} {
	return [tcl::mathfunc::min {*}$values]
}

# DATA, LATEST ARRIVAL OF EITHER EDGE
foreach stage {1 2 out} {
	set data($stage) {}
}
for {set bit 0} {$bit < 8} {incr bit} {
	foreach edge {rise fall} {
		set wire1 [path max [list "DIN\[$bit\]" [list u_lat1_$bit/D $edge]]]
		set latch1 [path max [list u_lat1_$bit/D [list u_lat1_$bit/Q $edge] [list u_lat2_$bit/D $edge]]]
		set latch2 [path max [list u_lat2_$bit/D [list u_lat2_$bit/Q $edge] [list "DOUT\[$bit\]" $edge]]]
		lappend data(1) $wire1
		lappend data(2) [expr {$wire1 + $latch1}]
		lappend data(out) [expr {$wire1 + $latch1 + $latch2}]
		set setup($bit,$edge) [list [arc u_lat1_$bit/GATE u_lat1_$bit/D max $edge] [arc u_lat2_$bit/GATE u_lat2_$bit/D max $edge]]
		set arrival(1,$bit,$edge) $wire1
		set arrival(2,$bit,$edge) [expr {$wire1 + $latch1}]
	}
}

# REQUESTS, EARLIEST RISE
# A join fires on the later of its inputs, so its earliest output is the latest of their earliest arrivals.
set request(1) [path min {RIN {u_rin_dly/A rise} {u_rin_dly/Y rise} {u_ctl1/A rise}}]
set branches {}
foreach {branch input} {lo A hi B} {
	lappend branches [path min [list {u_ctl1/A rise} {u_ctl1/Q rise} [list u_req2_${branch}_0/A rise] \
		[list u_req2_${branch}_0/Y rise] [list u_req2_${branch}_1/A rise] [list u_req2_${branch}_1/Y rise] \
		[list u_req2_join/$input rise] {u_req2_join/Q rise} {u_ctl2/A rise}]]
}
set request(2) [expr {$request(1) + [latest $branches]}]
set branches [list [path min {{u_ctl2/A rise} {u_ctl2/Q rise} {u_rout/A rise} {u_rout/X rise} {ROUT rise}}]]
foreach {branch input} {lo B hi C} {
	lappend branches [path min [list {u_ctl2/A rise} {u_ctl2/Q rise} [list u_rout_$branch/A rise] \
		[list u_rout_$branch/Y rise] [list u_rout/$input rise] {u_rout/X rise} {ROUT rise}]]
}
set request(out) [expr {$request(2) + [latest $branches]}]

# LATCH SETUP
# Each stage closes its latches when its controller rises, through the enable inverter.
foreach stage {1 2} {
	set close($stage) [expr {$request($stage) + [earliest [lmap bit {0 1 2 3 4 5 6 7} {
		path min [list [list u_ctl$stage/A rise] [list u_ctl$stage/Q rise] [list u_open$stage/A rise] \
			[list u_open$stage/Y fall] [list u_lat${stage}_$bit/GATE fall]]}]]}]
	set slack($stage) {}
	for {set bit 0} {$bit < 8} {incr bit} {
		foreach edge {rise fall} {
			set need [lindex $setup($bit,$edge) [expr {$stage - 1}]]
			lappend slack($stage) [expr {$close($stage) - $arrival($stage,$bit,$edge) - $need}]
		}
	}
}

# DOUT HOLD AT THE ROUT FALL
set rout_fall [path max {{u_ctl2/Q fall} {u_rout/A fall} {u_rout/X fall} {ROUT fall}}]
set changes {}
for {set bit 0} {$bit < 8} {incr bit} {
	foreach edge {rise fall} {
		lappend changes [path min [list {u_ctl2/Q fall} {u_open2/A fall} {u_open2/Y rise} \
			[list u_lat2_$bit/GATE rise] [list u_lat2_$bit/Q $edge] [list "DOUT\[$bit\]" $edge]]]
	}
}
set dout_change [earliest $changes]

# REPORT
puts "elv_pipe2 bundling at $corner, [file tail [lindex $libraries($corner) 0]] and [file tail [lindex $libraries($corner) 1]], [file tail $results/6_final.spef]"
puts "times in ns from the sender's edge, DIN settled when RIN rises"
puts [format "%-7s %12s %14s %10s %8s" stage "latest data" "earliest req" margin "(T-t)/T"]
foreach {stage label} {1 "1" 2 "2" out "out"} {
	set t [latest $data($stage)]
	set T $request($stage)
	puts [format "%-7s %12.3f %14.3f %10.3f %7.1f%%" $label $t $T [expr {$T - $t}] [expr {100.0 * ($T - $t) / $T}]]
}
foreach stage {1 2} {
	puts [format "stage %s latch setup slack %.3f ns" $stage [earliest $slack($stage)]]
}
puts [format "ROUT falls %.3f ns after hold2, DOUT can change %.3f ns after it, %.3f ns apart" \
	$rout_fall $dout_change [expr {$dout_change - $rout_fall}]]

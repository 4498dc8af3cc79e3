# Bundling check of the routed elv_pipe2 with its SPEF, at one corner (tt, ss or sf_cold):
#   CORNER=ss sta -no_init -exit glue/bundling.tcl
# RESULTS names the flow's results folder and ELV_LIBS the folder of our Liberty, as in glue/config.mk.
# It prints every figure, then exits 1 if a stage misses a limit below. A missing, unreadable or
# unlinked input, a missing pin or arc and an unknown corner end it at once with exit 1.
#
# The same procs judge figures given in a file, without OpenSTA (tests/cases/bundling_*.txt):
#   FIGURES=file tclsh glue/bundling.tcl
# and `set ::bundling_procs 1` before `source glue/bundling.tcl` defines the procs and returns.

namespace eval bundling {
	# LIMITS
	variable min_margin 0.1	;# (T - t)/T at each stage, T the earliest request and t the latest data
	variable min_slack 0.0	;# latch setup slack, ns
	variable min_gap 0.0	;# from the ROUT fall to the first DOUT change, ns
	# The figures are sums of delays in double precision, so a figure exactly at a limit can come out
	# a few ulp under it. Judging against the limit less this tolerance keeps such a figure a pass.
	variable rounding 1e-9

	variable stages {1 2 out}
	variable edges {rise fall}
	# kinds of figure in a FIGURES file, with the words of their keys (bit, edge, branch)
	variable kinds {
		bits {}
		wire1 {bit edge} latch1 {bit edge} latch2 {bit edge}
		setup1 {bit edge} setup2 {bit edge}
		request1 {} branch2 {branch} branchout {branch}
		gate1 {bit} gate2 {bit}
		rout_fall {} change {bit edge}
	}
}

# DECISION
# Every figure is in ns from the sender's edge: DIN is settled when RIN rises.

proc bundling::number {value what} {
	if {![string is double -strict $value] || [catch {expr {abs($value) < 1e6}} finite] || !$finite} {
		error "$what is '$value', not a finite number"
	}
	return [expr {double($value)}]
}

proc bundling::latest {values what} {
	if {[llength $values] == 0} {
		error "no values for $what"
	}
	return [tcl::mathfunc::max {*}[lmap value $values {number $value $what}]]
}

proc bundling::earliest {values what} {
	if {[llength $values] == 0} {
		error "no values for $what"
	}
	return [tcl::mathfunc::min {*}[lmap value $values {number $value $what}]]
}

# (T - t)/T, or "" when T is not after the sender's edge and the margin is undefined (a failure)
proc bundling::margin {T t} {
	set T [number $T "earliest request"]
	set t [number $t "latest data"]
	if {$T <= 0} {
		return ""
	}
	return [expr {($T - $t) / $T}]
}

# One message for each limit missed. A margin of "" always misses.
proc bundling::misses {derived} {
	variable min_margin
	variable min_slack
	variable min_gap
	variable rounding
	variable stages
	set misses {}
	foreach stage $stages {
		set margin [dict get $derived margin $stage]
		if {$margin eq ""} {
			lappend misses [format "stage %s: the earliest request, %.3f ns, is not after the sender's edge" \
				$stage [dict get $derived request $stage]]
		} elseif {$margin < $min_margin - $rounding} {
			lappend misses [format "stage %s: (T-t)/T is %.4f%%, under %g%%" $stage [expr {100.0 * $margin}] \
				[expr {100.0 * $min_margin}]]
		}
	}
	foreach stage {1 2} {
		set slack [dict get $derived slack $stage]
		if {$slack < $min_slack - $rounding} {
			lappend misses [format "stage %s: latch setup slack is %.6f ns, under %g" $stage $slack $min_slack]
		}
	}
	set gap [dict get $derived gap]
	if {$gap < $min_gap - $rounding} {
		lappend misses [format "DOUT can change %.6f ns before ROUT has fallen" [expr {-$gap}]]
	}
	return $misses
}

# FIGURES TO MARGINS
# figures holds the sums along single paths, keyed as in `kinds`; evaluate derives the stage figures.
proc bundling::figure {figures args} {
	if {![dict exists $figures $args]} {
		error "no figure '$args'"
	}
	return [number [dict get $figures $args] "figure '$args'"]
}

proc bundling::evaluate {figures} {
	variable edges
	set bits [dict get $figures bits]
	if {[llength $bits] == 0} {
		error "no data bits"
	}
	foreach stage {1 2 out} {
		set data($stage) {}
	}
	foreach bit $bits {
		foreach edge $edges {
			set wire1 [figure $figures wire1 $bit $edge]
			set latch1 [figure $figures latch1 $bit $edge]
			set latch2 [figure $figures latch2 $bit $edge]
			set arrival(1,$bit,$edge) $wire1
			set arrival(2,$bit,$edge) [expr {$wire1 + $latch1}]
			lappend data(1) $wire1
			lappend data(2) [expr {$wire1 + $latch1}]
			lappend data(out) [expr {$wire1 + $latch1 + $latch2}]
		}
	}
	# A join (elv_c2, and3) rises on the last of its inputs, so its earliest rise is the latest of the
	# branches' earliest arrivals.
	set branches2 [lmap key [dict keys $figures "branch2 *"] {dict get $figures $key}]
	set branchesout [lmap key [dict keys $figures "branchout *"] {dict get $figures $key}]
	set request(1) [figure $figures request1]
	set request(2) [expr {$request(1) + [latest $branches2 "the stage 2 request branches"]}]
	set request(out) [expr {$request(2) + [latest $branchesout "the ROUT branches"]}]

	set derived [dict create]
	foreach stage {1 2 out} {
		dict set derived data $stage [latest $data($stage) "the stage $stage data"]
		dict set derived request $stage $request($stage)
		dict set derived margin $stage [margin $request($stage) [dict get $derived data $stage]]
	}
	# Each stage closes its latches when its controller rises, through the enable inverter.
	foreach stage {1 2} {
		set close [expr {$request($stage) + [earliest [lmap bit $bits {figure $figures gate$stage $bit}] \
			"the stage $stage latch enables"]}]
		set slacks {}
		foreach bit $bits {
			foreach edge $edges {
				lappend slacks [expr {$close - $arrival($stage,$bit,$edge) - [figure $figures setup$stage $bit $edge]}]
			}
		}
		dict set derived slack $stage [earliest $slacks "the stage $stage setup slacks"]
	}
	set rout_fall [figure $figures rout_fall]
	set changes {}
	foreach bit $bits {
		foreach edge $edges {
			lappend changes [figure $figures change $bit $edge]
		}
	}
	dict set derived rout_fall $rout_fall
	dict set derived dout_change [earliest $changes "the DOUT changes"]
	dict set derived gap [expr {[dict get $derived dout_change] - $rout_fall}]
	return $derived
}

# REPORT
proc bundling::report {derived title notes} {
	puts $title
	foreach note $notes {
		puts $note
	}
	puts "times in ns from the sender's edge, DIN settled when RIN rises"
	puts [format "%-7s %12s %14s %10s %8s" stage "latest data" "earliest req" margin "(T-t)/T"]
	foreach stage {1 2 out} {
		set t [dict get $derived data $stage]
		set T [dict get $derived request $stage]
		set margin [dict get $derived margin $stage]
		set percent [expr {$margin eq "" ? "   none" : [format "%7.1f%%" [expr {100.0 * $margin}]]}]
		puts [format "%-7s %12.3f %14.3f %10.3f %s" $stage $t $T [expr {$T - $t}] $percent]
	}
	foreach stage {1 2} {
		puts [format "stage %s latch setup slack %.3f ns" $stage [dict get $derived slack $stage]]
	}
	puts [format "ROUT falls %.3f ns after hold2, DOUT can change %.3f ns after it, %.3f ns apart" \
		[dict get $derived rout_fall] [dict get $derived dout_change] [dict get $derived gap]]
}

# Prints the figures and the verdict; returns the exit status.
proc bundling::judge {derived title notes corner} {
	variable min_margin
	report $derived $title $notes
	set misses [misses $derived]
	puts [format "limits: (T-t)/T at least %.0f%% at each stage, latch setup slack at least 0, DOUT unchanged until ROUT has fallen" \
		[expr {100.0 * $min_margin}]]
	foreach miss $misses {
		puts "FAIL $miss"
	}
	if {[llength $misses] > 0} {
		puts "bundling: FAIL at $corner, [llength $misses] limit(s) missed"
		return 1
	}
	puts "bundling: PASS at $corner"
	return 0
}

proc bundling::stop {message} {
	puts stderr "bundling: $message"
	exit 1
}

# FIGURES FILE
# One figure a line: its kind, its key words and its value, e.g. "wire1 3 rise 0.012". "bits" lists the
# data bits. "base FILE" (a first line, FILE beside this one) takes every figure of FILE, and the lines
# after it replace some of them. A figure given twice in one file, or an unknown kind, is an error.
proc bundling::read_figures {path} {
	variable kinds
	variable edges
	if {![file readable $path]} {
		error "cannot read $path"
	}
	set channel [open $path]
	set lines [split [read $channel] "\n"]
	close $channel
	set figures [dict create]
	set seen {}
	set number 0
	foreach line $lines {
		incr number
		set line [string trim $line]
		if {$line eq "" || [string index $line 0] eq "#"} {
			continue
		}
		if {[catch {llength $line}]} {
			error "$path line $number: cannot read '$line'"
		}
		set kind [lindex $line 0]
		if {$kind eq "base"} {
			if {[dict size $figures] > 0 || [llength $line] != 2} {
				error "$path line $number: base must be the first figure line and name one file"
			}
			set figures [read_figures [file join [file dirname $path] [lindex $line 1]]]
			continue
		}
		if {![dict exists $kinds $kind]} {
			error "$path line $number: unknown figure '$kind'"
		}
		set words [dict get $kinds $kind]
		if {$kind eq "bits"} {
			set key bits
			set value [lrange $line 1 end]
		} else {
			if {[llength $line] != [llength $words] + 2} {
				error "$path line $number: '$kind' takes [join [concat $words value] {, }]"
			}
			set key [lrange $line 0 end-1]
			set value [number [lindex $line end] "$path line $number"]
			if {"edge" in $words && [lindex $line [expr {[lsearch $words edge] + 1}]] ni $edges} {
				error "$path line $number: the edge must be rise or fall"
			}
		}
		if {$key in $seen} {
			error "$path line $number: '$key' given twice"
		}
		lappend seen $key
		dict set figures $key $value
	}
	if {![dict exists $figures bits]} {
		error "$path: no bits line"
	}
	return $figures
}

if {[info exists ::bundling_procs] && $::bundling_procs} {
	return
}

if {[info exists ::env(FIGURES)]} {
	set corner [expr {[info exists ::env(CORNER)] ? $::env(CORNER) : "given"}]
	if {[catch {
		set derived [bundling::evaluate [bundling::read_figures $::env(FIGURES)]]
	} message]} {
		bundling::stop $message
	}
	exit [bundling::judge $derived "elv_pipe2 bundling at $corner, figures from [file tail $::env(FIGURES)]" {} $corner]
}

if {[info commands link_design] eq ""} {
	bundling::stop "run it under OpenSTA (sta -no_init -exit glue/bundling.tcl), or give FIGURES"
}

# SETTINGS
set glue [file dirname [file normalize [info script]]]
set root [file dirname $glue]
set corner [expr {[info exists ::env(CORNER)] ? $::env(CORNER) : "ss"}]
set ours [expr {[info exists ::env(ELV_LIBS)] ? $::env(ELV_LIBS) : "$root/lib"}]
set results [expr {[info exists ::env(RESULTS)] ? $::env(RESULTS) : "$root/build/glue/results/ihp-sg13g2/elv_pipe2/base"}]
if {![info exists ::env(PDK_ROOT)]} {
	bundling::stop "PDK_ROOT is not set"
}
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
# Kit Liberty, then ours. The kit has no sf Liberty, so at sf_cold its slow 1.08 V Liberty stands in for
# the kit's cells (the latches, inverters and and3), while our cells have their own sf_cold Liberty.
array set libraries [list \
	tt [list $kit/sg13g2_stdcell_typ_1p20V_25C.lib $ours/elvimo_tt_1p20V_25C.lib] \
	ss [list $kit/sg13g2_stdcell_slow_1p08V_125C.lib $ours/elvimo_ss_1p08V_125C.lib] \
	sf_cold [list $kit/sg13g2_stdcell_slow_1p08V_125C.lib $ours/elvimo_sf_1p08V_n40C.lib]]
array set notes {
	tt {}
	ss {}
	sf_cold {{kit cells: sg13g2_stdcell_slow_1p08V_125C.lib stands in, the kit has no sf Liberty}}
}
if {![info exists libraries($corner)]} {
	bundling::stop "unknown corner '$corner' (tt, ss or sf_cold)"
}
foreach file [concat $libraries($corner) $results/6_final.v $results/6_final.spef] {
	if {![file readable $file]} {
		bundling::stop "cannot read $file"
	}
}

# DESIGN
# OpenSTA reports a bad file as an error that the script would survive, so each read is caught.
proc bundling::read {what command} {
	if {[catch {uplevel #0 $command} message]} {
		stop "$what: $message"
	}
}
foreach library $libraries($corner) {
	bundling::read "cannot read the Liberty [file tail $library]" [list read_liberty $library]
}
bundling::read "cannot read [file tail $results/6_final.v]" [list read_verilog $results/6_final.v]
bundling::read "cannot link elv_pipe2" {link_design elv_pipe2}
foreach cell [get_cells *] {
	if {[get_property $cell liberty_cell] eq "NULL"} {
		bundling::stop "no Liberty cell for [get_full_name $cell] ([get_property $cell ref_name]) at $corner"
	}
}
bundling::read "cannot read [file tail $results/6_final.spef]" [list read_spef $results/6_final.spef]
with_output_to_variable annotation {report_parasitic_annotation}
if {![regexp -line {^Found 0 unannotated drivers\.$} $annotation] || ![regexp -line {^Found 0 partially unannotated drivers\.$} $annotation]} {
	bundling::stop "the SPEF does not cover the netlist: [string map {\n { }} [string trim $annotation]]"
}
# the SDC bounds paths between internal pins, which OpenSTA warns about and times all the same
suppress_msg 1551 1554
bundling::read "cannot read elv_pipe2.sdc" [list read_sdc $glue/elv_pipe2.sdc]

# PATH SUMS
# Every arc is taken edge by edge, because OpenSTA does not carry an unclocked arrival through a latch.
# A step is a pin or port and the transition there.
proc bundling::node {name} {
	set pin [get_pins -quiet $name]
	if {$pin eq ""} {
		set pin [get_ports -quiet $name]
	}
	if {$pin eq ""} {
		stop "no pin or port $name in the routed netlist"
	}
	return $pin
}

# The delay of the arc from one pin and transition to the next, or of the setup check when role is setup.
proc bundling::arc {from from_edge to to_edge min_max {roles {combinational wire {Latch D to Q} {Latch En to Q}}}} {
	set found ""
	foreach edge [get_timing_edges -from [node $from] -to [node $to]] {
		if {[$edge role] ni $roles} {
			continue
		}
		foreach arc [$edge timing_arcs] {
			if {[$arc from_edge_name] eq $from_edge && [$arc to_edge_name] eq $to_edge} {
				set delay [get_property $edge delay_${min_max}_$to_edge]
				if {$found eq "" || ($min_max eq "max" && $delay > $found) || ($min_max eq "min" && $delay < $found)} {
					set found $delay
				}
			}
		}
	}
	if {$found eq ""} {
		stop "no [join $roles { or }] arc from $from $from_edge to $to $to_edge, so the routed netlist differs from glue/elv_pipe2.v"
	}
	return $found
}

proc bundling::path {min_max steps} {
	set total 0.0
	for {set index 1} {$index < [llength $steps]} {incr index} {
		lassign [lindex $steps [expr {$index - 1}]] from from_edge
		lassign [lindex $steps $index] to to_edge
		set total [expr {$total + [arc $from $from_edge $to $to_edge $min_max]}]
	}
	return $total
}

# The earliest or latest arrival at one pin and transition from another, over every route of gates and
# wires between them, so that the matched delays are found in the netlist and not named here. Arcs the
# SDC disables (the acknowledge inputs) are skipped, and a loop is an error.
proc bundling::route {from from_edge to to_edge min_max} {
	variable visits
	array unset visits
	set arrival [walk [node $from] $from_edge [get_full_name [node $to]] $to_edge $min_max {}]
	if {$arrival eq ""} {
		stop "no path of gates and wires from $from $from_edge to $to $to_edge in the routed netlist"
	}
	return $arrival
}

proc bundling::walk {pin pin_edge target target_edge min_max stack} {
	variable visits
	set name [get_full_name $pin]
	if {$name eq $target && $pin_edge eq $target_edge} {
		return 0.0
	}
	set key "$name $pin_edge"
	if {[info exists visits($key)]} {
		return $visits($key)
	}
	if {$key in $stack} {
		stop "a loop through $key that the SDC leaves enabled"
	}
	lappend stack $key
	set best ""
	foreach edge [get_timing_edges -from $pin] {
		if {[$edge role] ni {combinational wire} || [$edge is_disabled_constraint]} {
			continue
		}
		set next [$edge to_pin]
		foreach arc [$edge timing_arcs] {
			if {[$arc from_edge_name] ne $pin_edge} {
				continue
			}
			set next_edge [$arc to_edge_name]
			set rest [walk $next $next_edge $target $target_edge $min_max $stack]
			if {$rest eq ""} {
				continue
			}
			set arrival [expr {[get_property $edge delay_${min_max}_$next_edge] + $rest}]
			if {$best eq "" || ($min_max eq "max" && $arrival > $best) || ($min_max eq "min" && $arrival < $best)} {
				set best $arrival
			}
		}
	}
	set visits($key) $best
	return $best
}

proc bundling::inputs {instance} {
	set cell [get_cells -quiet $instance]
	if {$cell eq ""} {
		stop "no instance $instance in the routed netlist"
	}
	return [lsort [lmap pin [get_pins -of_objects $cell -filter "direction == input"] {get_name $pin}]]
}

set figures [dict create bits {0 1 2 3 4 5 6 7}]

# DATA, LATEST ARRIVAL OF EITHER EDGE
# The data runs through the transparent latches from DIN, settled when RIN rises.
foreach bit [dict get $figures bits] {
	foreach edge {rise fall} {
		dict set figures [list wire1 $bit $edge] [bundling::path max [list [list "DIN\[$bit\]" $edge] [list u_lat1_$bit/D $edge]]]
		dict set figures [list latch1 $bit $edge] [bundling::path max [list [list u_lat1_$bit/D $edge] [list u_lat1_$bit/Q $edge] \
			[list u_lat2_$bit/D $edge]]]
		dict set figures [list latch2 $bit $edge] [bundling::path max [list [list u_lat2_$bit/D $edge] [list u_lat2_$bit/Q $edge] \
			[list "DOUT\[$bit\]" $edge]]]
		# dlhq_1 closes on the falling GATE
		foreach stage {1 2} {
			dict set figures [list setup$stage $bit $edge] [bundling::arc u_lat${stage}_$bit/GATE fall u_lat${stage}_$bit/D $edge max setup]
		}
	}
}

# REQUESTS, EARLIEST RISE
# One branch a join input: from the controller input before, through the controller, the matched delay
# and the join to the next controller input (or ROUT).
dict set figures request1 [bundling::route RIN rise u_ctl1/A rise min]
foreach input [bundling::inputs u_req2_join] {
	dict set figures [list branch2 $input] [expr {[bundling::arc u_ctl1/A rise u_ctl1/Q rise min] \
		+ [bundling::route u_ctl1/Q rise u_req2_join/$input rise min] \
		+ [bundling::arc u_req2_join/$input rise u_req2_join/Q rise min] \
		+ [bundling::route u_req2_join/Q rise u_ctl2/A rise min]}]
}
foreach input [bundling::inputs u_rout] {
	dict set figures [list branchout $input] [expr {[bundling::arc u_ctl2/A rise u_ctl2/Q rise min] \
		+ [bundling::route u_ctl2/Q rise u_rout/$input rise min] \
		+ [bundling::arc u_rout/$input rise u_rout/X rise min] \
		+ [bundling::route u_rout/X rise ROUT rise min]}]
}

# LATCH CLOSE, FROM THE CONTROLLER INPUT
foreach stage {1 2} {
	foreach bit [dict get $figures bits] {
		dict set figures [list gate$stage $bit] [expr {[bundling::arc u_ctl$stage/A rise u_ctl$stage/Q rise min] \
			+ [bundling::route u_ctl$stage/Q rise u_lat${stage}_$bit/GATE fall min]}]
	}
}

# DOUT HOLD AT THE ROUT FALL
# ROUT falls with the first of its and3 inputs, so no later than the earliest of their latest falls
# (the input straight from hold2).
set falls {}
foreach input [bundling::inputs u_rout] {
	lappend falls [expr {[bundling::route u_ctl2/Q fall u_rout/$input fall max] \
		+ [bundling::arc u_rout/$input fall u_rout/X fall max] + [bundling::route u_rout/X fall ROUT fall max]}]
}
dict set figures rout_fall [bundling::earliest $falls "the ROUT falls"]
foreach bit [dict get $figures bits] {
	set open [bundling::route u_ctl2/Q fall u_lat2_$bit/GATE rise min]
	foreach edge {rise fall} {
		dict set figures [list change $bit $edge] [expr {$open + [bundling::path min [list [list u_lat2_$bit/GATE rise] \
			[list u_lat2_$bit/Q $edge] [list "DOUT\[$bit\]" $edge]]]}]
	}
}

# REPORT AND VERDICT
if {[catch {set derived [bundling::evaluate $figures]} message]} {
	bundling::stop $message
}
set title "elv_pipe2 bundling at $corner, [file tail [lindex $libraries($corner) 0]] and [file tail [lindex $libraries($corner) 1]], [file tail $results/6_final.spef]"
exit [bundling::judge $derived $title $notes($corner) $corner]

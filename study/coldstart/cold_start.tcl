#!/usr/bin/env tclsh
# usage: tclsh study/coldstart/cold_start.tcl [CORNER]   (default slow_cold)
# The rectifier from every node at 0 V at -20 dBm through the T network into 1 Mohm, 6 us. Prints storage
# each microsecond and the compensation of the first and last stage at the end.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root study vc kit.tcl]
set corner [expr {[llength $argv] ? [lindex $argv 0] : "slow_cold"}]
if {![dict exists $corners $corner]} {
    puts stderr "cold_start.tcl: no corner '$corner'"
    exit 1
}

set work [file join $root build cold_start $corner]
file delete -force $work
prepare $work

# The RF benches integrate with gear, so the cold start does too.
set text [string map {method=trap method=gear} [header $corner "cold start at -20 dBm, $corner"]]
append text [string map [list @ROOT@ $root] {
.include @ROOT@/spice/rectifier.sp
.include @ROOT@/benches/include/tnetwork.sp
.param vs_pk={sqrt(8*50*1e-3*pwr(10,-20/10))}

* SOURCE, MATCH AND PADS
.include @ROOT@/study/vc/rf_source.sp
Rload vstor 0 1meg

* Every node starts at 0 V.
.tran 20p 6u 0 20p uic
.save v(vstor) v(xdut.x1.a) v(xdut.x1.gs) v(xdut.d1) v(xdut.x1.gr) v(xdut.x12.a) v(xdut.x12.gs) v(xdut.x12.gr)

.control
run
foreach t 1 2 3 4 5 6
  let t1 = $t*1e-6
  let t0 = t1-0.1e-6
  meas tran vs avg v(vstor) from=$&t0 to=$&t1
  echo "storage_at_$t = $&vs"
end
let vc_first = v(xdut.x1.a)-v(xdut.x1.gs)
let vc_last = v(xdut.x12.a)-v(xdut.x12.gs)
meas tran vc1 avg vc_first from=5.9u to=6u
meas tran vc12 avg vc_last from=5.9u to=6u
echo "vc_shunt_first = $&vc1"
echo "vc_shunt_last = $&vc12"
.endc
.end
}]
set handle [open [file join $work cold_start.sp] w]
puts $handle $text
close $handle
run_all $work cold_start

set handle [open [file join $work cold_start.log]]
set log [read $handle]
close $handle
set found 0
foreach line [split $log \n] {
    if {[regexp {^(storage_at_\d|vc_shunt_\w+) = (\S+)$} $line -> name value]} {
        puts [format "%-16s %.4f V" $name [number $value]]
        incr found
    }
}
if {$found != 8} {
    puts stderr "cold_start.tcl: $found of 8 figures in $work/cold_start.log"
    exit 1
}

lappend auto_path [file join [pwd] tcl]
package require pameas

source [file join [pwd] benches ramp_read.tcl]

# DEVICES AS DRAIN SOURCE GATE
set devices {
    main1   {x1.xmain.n1 0 x1.gm}
    main2   {x1.xmain.n2 x1.xmain.n1 x1.xmain.g2}
    main3   {x1.xmain.n3 x1.xmain.n2 x1.xmain.g3}
    main4   {x1.dm x1.xmain.n3 x1.xmain.g4}
    driver1 {x1.xdrv.n1 0 x1.gd}
    driver2 {x1.dd x1.xdrv.n1 x1.xdrv.g2}
}

set raw [pameas::read_raw [file join $env(SIGNOFF_DIR) ramp.raw]]
set ramp [read_ramp $raw]
dict with ramp {}
set zero [lrepeat [llength $times] 0.0]

proc node {name} {
    global raw zero
    if {$name eq "0"} {
        return $zero
    }
    return [pameas::vector $raw v($name)]
}

# DRIVER OUTPUT PER CYCLE
set driver [pameas::trimmed [pameas::cycles $times [node x1.dd] $frequency] $hold]

set first [dict get $figures first]
set last [dict get $figures last]
foreach name {p1db_dbm p1db_in_dbm gain_small_db ampm_deg pae_pct} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
puts [format "end_dbm = %.4f" $end]

# SMALL-SIGNAL REFERENCE AGAINST S21
# The deck's own AC run at the carrier echoes S21 into its log. The -40 dBm
# hold's gain must equal it, or P1dB is read against a gain that is not the
# small-signal gain.
set channel [open [file join $env(SIGNOFF_DIR) run.log]]
set log [read $channel]
close $channel
if {![regexp -line {^s21_db = (\S+)\s*$} $log -> s21] || ![string is double -strict $s21]} {
    error "the ramp's log holds no S21 from its AC run"
}
puts [format "reference_error_db = %.4f" [expr {abs([dict get $figures gain_small_db] - $s21)}]]
puts [format "reference_settle_db = %.4f" $reference_settle_db]
puts "# reference_settle_db is the -40 dBm hold's gain over its last quarter less that over the quarter before"
puts [format "end_past_p1db_db = %.4f" $reach]
puts "# the ramp stops 4 dB of drive past the point where its gain has fallen 1 dB, so end_dbm differs from corner to corner"

# DEVICE PEAKS FROM -20 DBM UP TO P1DB
set vdsPairs {}
set vgsPairs {}
set vgdPairs {}
set junctionPairs {}
foreach {device terminals} $devices {
    lassign $terminals drain sourceNode gate
    set d [node $drain]
    set s [node $sourceNode]
    set g [node $gate]
    set vds [pameas::trimmed [pameas::cycle_stats [pameas::difference $d $s] $perCycle] $hold]
    set vgs [pameas::trimmed [pameas::cycle_stats [pameas::difference $g $s] $perCycle] $hold]
    set vgd [pameas::trimmed [pameas::cycle_stats [pameas::difference $g $d] $perCycle] $hold]
    set drainStats [pameas::trimmed [pameas::cycle_stats $d $perCycle] $hold]

    set peak [pameas::peak [dict get $vds maximum] $first $last]
    lappend vdsPairs $device $peak
    puts [format "vds_peak_%s_v = %.4f" $device $peak]
    puts [format "vds_min_%s_v = %.4f" $device [pameas::at_index [dict get $vds minimum] [dict get $figures position]]]
    lappend vgsPairs $device [expr {max([pameas::peak [dict get $vgs maximum] $first $last],
                                        -[tcl::mathfunc::min {*}[lrange [dict get $vgs minimum] $first $last]])}]
    lappend vgdPairs $device [expr {max([pameas::peak [dict get $vgd maximum] $first $last],
                                        -[tcl::mathfunc::min {*}[lrange [dict get $vgd minimum] $first $last]])}]

    # p-well on the source against deep n-well on the drain, deep n-well against substrate
    lappend junctionPairs $device.pwell [expr {-[tcl::mathfunc::min {*}[lrange [dict get $vds minimum] $first $last]]}]
    lappend junctionPairs $device.dnwell [expr {-[tcl::mathfunc::min {*}[lrange [dict get $drainStats minimum] $first $last]]}]
}

# CS GATE MEANS FROM -20 DBM TO P1DB
# The main gate's mean rises with the drive by design, so it is printed only. A
# driver bias that rectifies the carrier pulls the driver gate's mean down.
foreach {name gate} {main x1.gm driver x1.gd} {
    set means [dict get [pameas::trimmed [pameas::cycle_stats [node $gate] $perCycle] $hold] mean]
    set shift($name) [expr {1e3 * [pameas::mean_shift $means $first $last]}]
}
puts [format "gate_rise_main_mv = %.3f" $shift(main)]
puts [format "gate_shift_driver_mv = %.3f" $shift(driver)]
puts [format "gate_shift_mv = %.3f" [expr {abs($shift(driver))}]]
puts "# gate_shift_mv is the size of the driver gate's move"

# CARRIER AT THE MAIN REPLICA
# The replica at VGM1 must see no more than a few per cent of the gate's swing, or
# it rectifies the carrier.
set replica [pameas::trimmed [pameas::cycles $times [node x1.vgm1] $frequency] $hold]
set gate [pameas::trimmed [pameas::cycles $times [node x1.gm] $frequency] $hold]
lassign [pameas::largest_ratio [dict get $replica amplitude] [dict get $gate amplitude] $first $last] where ratio
puts [format "replica_ripple_pct = %.3f" [expr {100.0 * $ratio}]]
puts [format "# replica_ripple_pct is largest at %.2f dBm input" [lindex [dict get $figures pin] $where]]

# LINEARIZER OVER THE WHOLE RAMP
# The ramp ends where its own corner has compressed, so these cover less drive
# where input P1dB is low.
set lin [pameas::cycle_stats [node x1.lin] $perCycle]
set vsg [pameas::cycle_stats [pameas::difference [node x1.lin] [node x1.xlin.mpg]] $perCycle]
lappend junctionPairs linearizer.nwell [expr {-[tcl::mathfunc::min {*}[dict get $lin minimum]]}]
set mpVsg [expr {max([tcl::mathfunc::max {*}[dict get $vsg maximum]], -[tcl::mathfunc::min {*}[dict get $vsg minimum]])}]

foreach {figure pairs} [list vds_peak_v $vdsPairs vgs_peak_v $vgsPairs vgd_peak_v $vgdPairs junction_fwd_v $junctionPairs] {
    lassign [pameas::worst max $pairs] where value
    puts [format "%s = %.4f" $figure $value]
    puts "# $figure is set by $where"
}
puts [format "mp_vsg_peak_v = %.4f" $mpVsg]
puts [format "# mp_vsg_peak_v and the linearizer n-well in junction_fwd_v are taken over the whole ramp, which ends at %.2f dBm at this corner" $end]

# DRIVER BACK-OFF
# Output P1dB of the driver over what it delivers at the PA's P1dB. Where the driver
# does not compress by 1 dB within the ramp, the ramp's end gives a lower bound.
set pin [dict get $figures pin]
set driverGain [lmap a [dict get $driver amplitude] b [dict get $source amplitude] {expr {20.0 * log10($a / $b)}}]
set atPa [pameas::at_index [dict get $driver amplitude] [dict get $figures position]]
if {[catch {pameas::compression_index $pin $driverGain} result]} {
    set own [lindex [dict get $driver amplitude] end]
    puts [format "# driver_backoff_db is a lower bound: the driver does not compress by 1 dB within the ramp, which ends at %.2f dBm" $end]
} else {
    set own [pameas::at_index [dict get $driver amplitude] [lindex $result 0]]
}
puts [format "driver_backoff_db = %.4f" [expr {20.0 * log10($own / $atPa)}]]

# IMD3 ESTIMATE FROM THE RAMP'S OWN TABLES
set table [pameas::envelope_table [dict get $source amplitude] [dict get $output amplitude] [dict get $figures phase] 0 [expr {[llength $pin] - 1}]]
lassign [pameas::imd3 $table 50.0 [dict get $figures p1db_dbm]] tone dbc
puts [format "imd3_est_dbc = %.4f" $dbc]
puts "# imd3_est_dbc is an estimate from the ramp's AM-AM and AM-PM tables, not a two-tone run"

# CURVES FOR THE DATASHEET
set channel [open [file join $env(SIGNOFF_DIR) ramp_curve.dat] w]
puts $channel "# input_dbm output_dbm gain_db phase_deg pae_pct"
foreach row [pameas::ramp_curve $figures $supplies] {
    puts $channel [format "%.4f %.4f %.4f %.4f %.3f" {*}$row]
}
close $channel

# CARRIER
# Band 5's centre, as in the decks, unless a row sets f0 (band 8 sets 897.5e6).
if {[info exists env(SIGNOFF_F0)]} {
    set frequency $env(SIGNOFF_F0)
} else {
    set frequency 836.5e6
}

# The command benches end their decks with this carrier, so a header that sets
# another one would be overridden without a word. Refuse that instead.
if {[info exists env(SIGNOFF_HEADER)] && [file readable $env(SIGNOFF_HEADER)]} {
    set channel [open $env(SIGNOFF_HEADER)]
    set header [read $channel]
    close $channel
    foreach {line value} [regexp -all -inline -line -nocase {^\s*\.param\s+f0\s*=\s*(\S+)} $header] {
        if {[scan $value %g headerFrequency] != 1 || abs($headerFrequency - $frequency) > 1.0} {
            puts stderr "carrier: the header sets f0 = $value, but the bench would run at $frequency Hz"
            exit 1
        }
    }
}

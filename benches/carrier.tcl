# CARRIER
# Band 5's centre, as in the decks, unless a row sets f0 (band 8 sets 897.5e6).
if {[info exists env(SIGNOFF_F0)]} {
    set frequency $env(SIGNOFF_F0)
} else {
    set frequency 836.5e6
}

.subckt pa_match_inter D G VDD VSS
.param w0=5.25588e9 ; 2 pi times 836.5 MHz
* Each _q pair is the loss network, Q 15 at f0 and higher elsewhere, and each
* _dc resistor an inductor's 0.5 ohm winding resistance.
.param lfeed=1.45e-08 lseries=1.125e-08 cblock=5e-12

* DRIVER FEED
Lfeed VDD feed_q {lfeed} ; 14.5 nH, with XCdrain leaves the drain node slightly capacitive in both bands
Rfeed_q feed_q feed_dc {2*w0*lfeed/15}
Lfeed_q feed_q feed_dc {2*lfeed/15}
Rfeed_dc feed_dc D 0.5

* DRAIN SHUNT
* The arm's susceptance falls across 824 to 915 MHz as it passes its series
* resonance. This capacitor's rising susceptance offsets it, so the driver load
* and the gain hold within 0.3 dB over each band.
XCdrain D VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=3 ; 4.8 pF

* SERIES ARM
Lseries D series_q {lseries} ; 11.25 nH, series-resonant with the main gate near 867 MHz, so V(gm)/V(dd) peaks between the two centres
Rseries_q series_q series_dc {2*w0*lseries/15}
Lseries_q series_q series_dc {2*lseries/15}
Rseries_dc series_dc arm 0.5
XRarm arm mid VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=22 ; 4.6 ohm, holds that peak near the band-5 ratio the envelope boost was sized for
Cblock mid block_q {cblock} ; 5.00 pF, small to keep the gate bias node fast
Rblock_q block_q G {2/(15*w0*cblock)}
Cblock_q block_q G {7.5*cblock}

.ends pa_match_inter

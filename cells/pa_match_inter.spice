.subckt pa_match_inter D G VDD VSS
.param w0=5.25588e9 ; 2 pi times 836.5 MHz
* Each _q pair is the loss network, Q 15 at f0 and higher elsewhere, and each
* _dc resistor an inductor's 0.5 ohm winding resistance.
.param lfeed=1.45e-08 lseries=9.5e-09 cblock=5e-12

* DRIVER FEED
Lfeed VDD feed_q {lfeed} ; 14.5 nH, cancels the driver output capacitance
Rfeed_q feed_q feed_dc {2*w0*lfeed/15}
Lfeed_q feed_q feed_dc {2*lfeed/15}
Rfeed_dc feed_dc D 0.5

* SERIES ARM
Lseries D series_q {lseries} ; 9.5 nH, 76 ohm at the driver drain
Rseries_q series_q series_dc {2*w0*lseries/15}
Lseries_q series_q series_dc {2*lseries/15}
Rseries_dc series_dc mid 0.5
Cblock mid block_q {cblock} ; 5.00 pF, small to keep the gate bias node fast
Rblock_q block_q G {2/(15*w0*cblock)}
Cblock_q block_q G {7.5*cblock}

.ends pa_match_inter

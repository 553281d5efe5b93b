.subckt pa_match_out D RFOUT VDDPA VSS
.param w0=5.25588e9 ; 2 pi times 836.5 MHz
* Each _q pair is the loss network, Q 15 at f0 and higher elsewhere, and each
* _dc resistor an inductor's 0.5 ohm winding resistance.
.param lfeed=1.5e-08 cblock=8.5e-12

* STACK FEED
Lfeed VDDPA feed_q {lfeed} ; 15.0 nH, resonates the stack output capacitance
Rfeed_q feed_q feed_dc {2*w0*lfeed/15}
Lfeed_q feed_q feed_dc {2*lfeed/15}
Rfeed_dc feed_dc D 0.5

* DC BLOCK
Cblock D block_q {cblock} ; 8.50 pF, 59 ohm at the top drain
Rblock_q block_q RFOUT {2/(15*w0*cblock)}
Cblock_q block_q RFOUT {7.5*cblock}

.ends pa_match_out

.subckt pa_lp LIN VDD

* LOSSY INDUCTOR
L1 LIN n1 13.5n $ x of 0.5 with MP inverted
R1 n1 n2 9.46 $ Q 15 at f0
L2 n1 n2 1.8n $ loss network
R0 n2 VDD 0.5 $ winding DC resistance
.ends pa_lp

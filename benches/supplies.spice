* REFERENCE CURRENT
* The transceiver's 50 uA source, drawn from VDD so that PAE counts it.
iref VDD IREF 50u
rref VDD IREF 1meg
cref IREF 0 1p

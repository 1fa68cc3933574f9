* Coupled coil pair of one bit: transmit winding on the logic die, receive winding on the DRAM die
.subckt coil_pair txp txn rxp rxn vss k=0.3

* TRANSMIT WINDING
Ltx txp tx_mid 4n
Rtx tx_mid txn 12
Ctx txp txn 120f

* RECEIVE WINDING
Lrx rxp rx_mid 4n
Rrx rx_mid rxn 12
Crx rxp rxn 120f

* RECEIVE INPUT WIRING
Crxp rxp vss 150f
Crxn rxn vss 150f

Kpair Ltx Lrx {k}
.ends coil_pair

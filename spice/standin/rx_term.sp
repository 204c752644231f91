* ==============================================================================
* rx_term.sp -- behavioural stand-in: termination and centre tap
* ==============================================================================
.subckt rx_term rxp rxn vct vdd vss
rp rxp vct 50
rn rxn vct 50
etap vct vss vdd vss 0.714
cpp rxp vss 150f
cpn rxn vss 150f
.ends rx_term

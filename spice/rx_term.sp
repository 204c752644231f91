* ==============================================================================
* rx_term.sp -- 100 ohm differential termination with centre tap
* ==============================================================================
* The kit cards carry no junction diodes, so the ESD diode capacitance is
* lumped into the pad capacitors.

.subckt rx_term rxp rxn vct vdd vss

* Termination
Rtermp  rxp  vct  {50*rscale}
Rtermn  rxn  vct  {50*rscale}

* Centre tap at 0.714*vdd
* 42 kohm in total keeps the divider current near 17 uA at tt.
Rtop    vdd  vct  {12k*rscale}
Rbot    vct  vss  {30k*rscale}
Cct     vct  vss  {2p*cscale}

* Pad and ESD
Cpadp   rxp  vss  {150f*cscale}
Cpadn   rxn  vss  {150f*cscale}

.ends rx_term

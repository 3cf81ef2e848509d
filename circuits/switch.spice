.subckt wursa_switch A B EN ENB VDD VSS
xn A EN B VSS sg13_lv_nmos w=1u l=0.13u   $ 0.4 V overdrive at mid-rail, a few kohm into 250 fF
xp A ENB B VDD sg13_lv_pmos w=2u l=0.13u  $ covers the upper half of the signal range
.ends wursa_switch

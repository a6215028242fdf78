* NMOS UNIT CELL
* An off cell steers its current into dump instead of collapsing its drain node. The unit then stays
* saturated, so the shared gate line takes no kick and a code change does not overshoot.
.subckt biasdac_cell out dump gate cascode enable enable_n vss
XMunit drain gate vss vss sg13_lv_nmos w=1u l=20u ng=1 ; 0.625 uA in moderate inversion, long for matching and low DIBL
XMcas mid cascode drain vss sg13_lv_nmos w=1u l=1u ng=1 ; low Vgs, holds the unit drain near the reference one
XMswitch out enable mid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; about 30 mV drop, longer than minimum for low leakage when hot
XMdump dump enable_n mid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; same as the switch
.ends biasdac_cell

* PMOS SELF-CASCODE UNIT
* The source-side device runs in triode and shields the drain-side one, which keeps the output within
* 1 % from 0.3 V up to 0.2 V below vdd. Both are wide so the gate line stays near 0.5 V at ss_cold.
.subckt biasdac_pmos drain gate vdd
XMtop mid gate vdd vdd sg13_lv_pmos w=80u l=4u ng=8 ; 10 uA per unit, triode part of the self-cascode
XMbottom drain gate mid vdd sg13_lv_pmos w=240u l=1u ng=24 ; aspect ratio 12 times the top one, saturated
.ends biasdac_pmos

.subckt biasdac iref b0 b1 b2 b3 en ibias vdd vss

* ENABLE
XMenp en_n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; drives static gates only, as the code inverters
XMenn en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XMenp
XMonp en_on en_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as XMenp
XMonn en_on en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XMenp

* CODE INVERTERS
XMinvp0 b0_n b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; drives dump gates only
XMinvn0 b0_n b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives dump gates only
XMinvp1 b1_n b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; drives dump gates only
XMinvn1 b1_n b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives dump gates only
XMinvp2 b2_n b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; drives dump gates only
XMinvn2 b2_n b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives dump gates only
XMinvp3 b3_n b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; drives dump gates only
XMinvn3 b3_n b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives dump gates only

* REFERENCE, 16 CELLS AT 10 UA
* Low-voltage cascode. The drop across XR1 puts the cascode gates about 0.25 V above the unit gates,
* which leaves every unit drain at 0.3 to 0.4 V, within about 15 mV of the reference cells.
* In power-down the unit gates are pulled to vss, since 1100 um2 of thin oxide left at the pin voltage
* leaks about 0.4 uA. XMiref then opens the path from the pin, so the reference can float up.
XMiref iref_on en_n iref iref sg13_lv_pmos w=10u l=0.13u ng=2 ; well tied to the pin, about 8 mV at 10 uA with the pin at 0.71 V at ss_cold
XR1 iref_on gate vss rhigh w=0.5u l=7.5u ; about 25 kOhm, 0.25 V at 10 uA
Xref0 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref1 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref2 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref3 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref4 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref5 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref6 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref7 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref8 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref9 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref10 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref11 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref12 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref13 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref14 gate vdd gate iref_on vdd vss vss biasdac_cell
Xref15 gate vdd gate iref_on vdd vss vss biasdac_cell
XMgate_down gate en_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; long for low leakage from the gate line when on

* FIXED PART, 24 CELLS
Xfix0 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix1 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix2 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix3 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix4 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix5 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix6 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix7 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix8 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix9 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix10 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix11 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix12 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix13 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix14 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix15 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix16 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix17 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix18 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix19 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix20 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix21 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix22 sum vdd gate iref_on vdd vss vss biasdac_cell
Xfix23 sum vdd gate iref_on vdd vss vss biasdac_cell

* CODE CELLS
Xbit0 sum vdd gate iref_on b0 b0_n vss biasdac_cell
Xbit1a sum vdd gate iref_on b1 b1_n vss biasdac_cell
Xbit1b sum vdd gate iref_on b1 b1_n vss biasdac_cell
Xbit2a sum vdd gate iref_on b2 b2_n vss biasdac_cell
Xbit2b sum vdd gate iref_on b2 b2_n vss biasdac_cell
Xbit2c sum vdd gate iref_on b2 b2_n vss biasdac_cell
Xbit2d sum vdd gate iref_on b2 b2_n vss biasdac_cell
Xbit3a sum vdd gate iref_on b3 b3_n vss biasdac_cell
Xbit3b sum vdd gate iref_on b3 b3_n vss biasdac_cell
Xbit3c sum vdd gate iref_on b3 b3_n vss biasdac_cell
Xbit3d sum vdd gate iref_on b3 b3_n vss biasdac_cell
Xbit3e sum vdd gate iref_on b3 b3_n vss biasdac_cell
Xbit3f sum vdd gate iref_on b3 b3_n vss biasdac_cell
Xbit3g sum vdd gate iref_on b3 b3_n vss biasdac_cell
Xbit3h sum vdd gate iref_on b3 b3_n vss biasdac_cell

* PMOS MIRROR, 2 TO 10
* No decoupling capacitor is placed on sum. The PMOS gates already load it with about 35 pF, which puts
* the gate-line pole near 1.3 MHz.
Xdiode0 sum sum vdd biasdac_pmos
Xdiode1 sum sum vdd biasdac_pmos
Xout0 ibias sum vdd biasdac_pmos
Xout1 ibias sum vdd biasdac_pmos
Xout2 ibias sum vdd biasdac_pmos
Xout3 ibias sum vdd biasdac_pmos
Xout4 ibias sum vdd biasdac_pmos
Xout5 ibias sum vdd biasdac_pmos
Xout6 ibias sum vdd biasdac_pmos
Xout7 ibias sum vdd biasdac_pmos
Xout8 ibias sum vdd biasdac_pmos
Xout9 ibias sum vdd biasdac_pmos

* POWER-DOWN CLAMPS
* With every cell off, sum would sit one PMOS threshold below vdd and the outputs would leak into ibias.
* It is pulled to vdd instead, and ibias to vss, which takes the LNA's cascode gate and vb to 0 V.
XMsum_up sum en_on vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; long for low leakage into sum when on
XMibias_down ibias en_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; discharges 6 pF and, through RB, the 20 pF on rf

.ends biasdac

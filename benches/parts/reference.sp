.subckt reference out supply vss
* A PMOS mirror from the supply, so that the iref pin has real compliance and can float up to the supply
* when the macro takes no current.
Isink diode vss 10u
XMdiode diode diode supply supply sg13_lv_pmos w=20u l=8u ng=2    ; long, so the output holds 10 uA with the pin 0.4 V below the supply
XMout out diode supply supply sg13_lv_pmos w=20u l=8u ng=2    ; as XMdiode
.ends reference

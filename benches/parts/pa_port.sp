.subckt pa_port rf emf on vss
* OUTPUT STAGE
* With on at 1 V the PA is a 50 Ohm source behind its EMF. With on at 0 V it presents the off-state
* impedance that the macro asks of every PA on the pin, 5 kOhm in parallel with 100 fF.
Rsource emf out r = {50/max(v(on), 1e-6)}
Roff out vss r = {5k/max(1 - v(on), 1e-6)}
Coff out vss 100f

* COUPLING
Cblock out rf 10p                  ; the PA's share of the 20 pF that the pin may carry
.ends pa_port

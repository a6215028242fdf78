# WHEAT

WHEAT is the 2.4 GHz receive front end of a Bluetooth Low Energy radio on IHP SG13G2. A single RF pin
carries both the antenna and the power amplifier. In receive, an inductively degenerated cascode LNA
amplifies the pin voltage onto the gate of the mixer that follows. In transmit, a shunt NMOS at the LNA
gate grounds the receive arm. The same NMOS triggers the pad ring's SCR clamp (semi-self-protection), so
the pin carries no separate trigger, ballast or series resistor. A 4-bit capacitor bank at the pin
recentres the match, and a 4-bit bias DAC sets the LNA current. Both codes are pins, set once in
production.

```
        rf (pin: antenna, PA, clamp site)
         |
   +-----+--------------+-------------------------+
   |                    |                         |
 trimbank            lna: Lg 8.3 nH            clamp (the chip's SCR)
 15 x 30 fF cap_cmim    |
 + NMOS switches        g ---- trigger: 4 x NMOS 10u/0.13u to vss,
 m0..m3                 |      gates through rhigh from tx_en
                       M1 (Ls to vss), M2 cascode, Ld tank -> Cc -> out -> mixer gate
                        |
                      RB 10 kOhm from the replica's vb
                        |
 iref (10 uA) -> biasdac (b0..b3) -> ibias 100 uA at code 8 -> replica in lna
```

## Results at the typical corner

RESULTS

## Running it

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. Until every part of the
specification is built, `signoff run` ends SIGNOFF OPEN, and `signoff/pending` lists what is still open.

```
make          # main job: the whole macro in transient at tt (bench function)
make check    # the tests: signoff run on every configuration in signoff/, then the pending list
```

`make bench BENCH=s11 CORNER=ss_hot` runs one bench at one corner, and `make ron` gives the trigger's
on-resistance at tt and ss_hot. There is nothing to compile yet, since every block is SPICE.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf | inout | RF pin. Rests at the LNA gate bias (about 0.56 V) in receive |
| out | out | LNA output, AC coupled, to the mixer gate |
| tx_en | in | High in transmit, when the trigger grounds the LNA gate |
| b0..b3 | in | Bias code, b0 the LSB, nominal 8 |
| m0..m3 | in | Match code, m0 the LSB, nominal 8 |
| iref | in | 10 uA reference current, flowing into the pin |
| vdd_lna | supply | LNA stack, 1.08 to 1.32 V |
| vdd | supply | Bias DAC and bank biasing, 1.08 to 1.32 V |
| vss | ground | Ground and p-substrate |

The board and the PA must couple to rf through capacitors, at most 20 pF in all. After a transmit burst
the pin discharges to 0 V, and in receive RB recharges it with those capacitors. With 20 pF the LNA gate
is back within 3 mV of its bias (about 5 % of the LNA current) within 10 us of tx_en falling.

## Blocks

| Block | File | Content |
|---|---|---|
| lna | cells/lna.sp | Gate coil, M1 with source coil, cascode M2, tank with an rppd for Q of about 3, 1 pF coupling capacitor, replica bias |
| trigger | cells/trigger.sp | Four 10 um NMOS fingers around the clamp site, gates through rhigh from tx_en |
| trimbank | cells/trimbank.sp | 15 unit cap_cmim of 30 fF, each with its own NMOS switch, off midpoints held at vdd |
| biasdac | cells/biasdac.sp | Cascoded NMOS unit cells, a fixed part of 24 units plus 1, 2, 4 and 8, into a PMOS self-cascode mirror of 5 |
| wheat | cells/wheat.sp | The macro, instances of the four blocks |
| coil | models/coil.sp | Coil model with Q of 8 at 2.44 GHz and 27 C, TopMetal2's resistance tempco and substrate capacitance |

The benches in `benches/` are plain ngspice decks. The clamp (80 fF and 1 nA at 1.32 V), the mixer's
input transistor, the tx_en driver and the code pin drivers are bench parts in `benches/parts/`. Antenna
and PA ports are 50 Ohm with 10 pF DC blocks.

The design review is in `doc/design_review.rst`, and the failures met while designing are in
`doc/failures.md`.

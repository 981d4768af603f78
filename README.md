# quaspad

quaspad is a one-pixel quench-and-reset channel for a single-photon avalanche diode (SPAD) in a photon-counting image sensor, on SKY130 at transistor level. It quenches by the mixed active-passive technique: a passive load starts the quench, the sensed edge closes an active pull-up that finishes it, and after a 40 ns hold-off a timed active reset arms the diode again. The hold-off comes from a ratiometric RC timer, so the dead time is set by matched kit resistors and capacitors and stays uniform from pixel to pixel across an array.

```
               cathode (VBD + vex, off chip)
                          |
                        SPAD
                          |
    +----------+------- anode -------+-----------+
    |          |                     |           |
  load      pull-up (vq)          reset        sense <- th0 th1
    |          ^ quench_n            ^ rearm      | detect
   vss         |                     |            v
            +--+---------------------+------------+--+
            |              control                   |-- busy --> shifter --> out
            +--+---------------------^---------------+             (1.8 V)
          hold |              timeout|
            +--v---------------------+--+
            |          timer            |<- dt0 dt1 dt2
            +---------------------------+
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| anode | inout | 0 to vq | SPAD anode |
| out | output | vdd | one rising edge for each quenched avalanche, high while the channel is busy |
| dt0, dt1, dt2 | input | vdd | static dead-time trim, two's complement, 000 untrimmed, 100 shortest |
| th0, th1 | input | vdd | static threshold trim, two's complement, 00 untrimmed |
| vq | supply | 3.0 to 3.6 V | quench supply |
| vdd | supply | 1.62 to 1.98 V | logic supply |
| vss | supply | 0 V | ground and substrate |

The SPAD bias must be applied after vq is up and removed before vq goes down. With vq at 0 V the anode clamps at the pull-up's drain diode and the avalanche is never quenched.

## Results

RESULTS_TABLE

## Running it

The kit (sky130A under `PDK_ROOT`), ngspice and the sign-off tool `signoff` must be on the machine; `signoff` is the project's sign-off and is not part of this repository.

```
make        # the channel counting photons at the typical corner, figures printed
make test   # CI: script tests, then signoff run on every configuration in signoff/
```

`signoff run signoff/quaspad.toml` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints and which lists every unmet row and every part not built yet, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top `quaspad_channel.spice` |
| bench/ | ngspice decks for the rows and the blocks, the SPAD bench model and the measurement scripts they source |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of the measurement scripts, with their input decks in tests/cases |
| doc/ | design review table and design notes |

The SPAD is a bench model after the enhanced SPICE description (thesis 'Comparison of quenching circuits and SPADs', Vienna University of Technology, 2018, section 3.2.1) with RD 5 kOhm, 100 fF junction capacitance, a 100 fF anode load and a 100 uA latch current. A photon is a 1 mA, 100 ps current pulse into its trigger node.

# oshcyc

oshcyc is a 10-bit, 500 kS/s cyclic (algorithmic) ADC IP on IHP SG13G2 for the I/Q
baseband of a low-IF receiver. One flip-around MDAC with two capacitor pairs that
alternate every half-period resolves 1.5 bits a step, and digital correction with one
bit of overlap makes the code from ten decisions. Full scale is 1 V peak-to-peak
differential against a 0.5 V reference, and a 6 MHz clock gives twelve clocks a
conversion. Every device is sg13_lv, from 1.08 V to 1.32 V and from -20 C to 85 C.

```
 vinp/vinn --> mdac_switches <--> capacitor_array (pairs A and B) --+--> outp/outn (residue)
                    |                      |                        |
 vrefp/vrefn ------>+         opamp (folded cascode, class A, SC CMFB)
                    ^                                               |
                    | switch drives           residue or vin (mux)  v
 clk --> clock_phases <-- q/qb -- comparator_hi, comparator_lo (StrongARM)
 track --^     | dec_up, dec_dn
               v
          adc_control (SystemVerilog) --> code[9:0], raw[19:0], valid
 iref --> bias --> op-amp bias, vcmi, vcm, vth_hi, vth_lo (reference ladder)
```

## Use

The project needs the `signoff` command, ngspice 45 with Icarus Verilog's d_cosim
support, Icarus Verilog, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run of `signoff` that ends in `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` still has open items, which `signoff/pending` lists with
their reasons.

| Command | What it does |
|---|---|
| `make convert` | the main job: one conversion at the typical corner (code 523), whole circuit on transistors with the logic in the loop |
| `make test` | the tests: measurement code, the conversion control in Icarus, the phase-generator checks |

`make signoff` runs the whole sign-off, and `make tables` regenerates the gm/ID and
inverter tables in `python/oshcyc/tables/`. `.ci/run` installs what the project uses,
runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: bias, opamp, capacitor_array, mdac_switches, comparator, clock_phases, and the levels mdac_core, mdac and adc |
| `rtl/` | adc_control.sv, the conversion control |
| `benches/` | plain ngspice decks of the loop, noise, comparator and phase-generator benches |
| `python/oshcyc/` | the command benches (convert, power, residue, settling, startup), the measurements, the gm/ID tables and their generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, timing, verification record and design failures |
| `tests/` | pytest tests and the Icarus testbench of the conversion control |

## Results

RESULTS

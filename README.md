# capmon

capmon is a MIM capacitor-mismatch monitor for SKY130, a hard macro for an optical-link
receiver chip. It turns the mismatch between two 50 fF `cap_mim_m3_1` capacitors into a
shift of a ring-oscillator frequency, so that production test can track the matching of
the receiver's capacitor DACs. A switched-capacitor beta-multiplier sets a bias current of
about 0.34 uA from the selected capacitor, switched at 50 MHz, and a current-starved ring
oscillator runs at a frequency set by that current. With SEL low the bias runs on C1, with
SEL high on C2, and the fractional frequency difference divided by the sensitivity alpha
reads dC/C.

```
            CLK (50 MHz)
               |
        +--------------+ PH1 PH1B PH2 PH2B +--------------------------------------+
        | capmon_clkgen|------------------>| capmon_core                          |
        +--------------+                   |  capmon_pair: SEL latch (PH1), C1,   |
SEL -------------------------------------->|   C2, select gates, phase switches   |
                                           |  capmon_bias: beta-multiplier,       |
                                           |   K = 4 pair, split reservoir,       |
                                           |   switched start-up leg              |
                                           +------------------+-------------------+
                                                              | VBP VBN
                                           +------------------v-------------------+
                                           | capmon_ring: filtered mirror legs,   |--> OUT
                                           |  3-stage pseudo-differential starved |
                                           |  ring, current-limited buffer        |
                                           +--------------------------------------+
```

Every block is still a schematic. The core is not drawn yet, so the rows that the
specification sets on the extracted layout (alpha, offset, frequency) are judged on the
schematic until then, and the drawn core is on the pending list.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, 1.8 V devices only |
| VSS | ground | substrate and ground |
| CLK | input | 50 MHz reference, full swing |
| SEL | input | 0 selects C1, 1 selects C2, taken in while PH1 is high |
| OUT | output | ring frequency, full-swing square wave for a pad buffer |

## Results

Every figure below is from the schematic, simulated in ngspice with the kit's models
through `signoff sim` at the corner given. Runs are named by the testbench of
`signoff/capmon.toml`.

| Figure | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
RESULTS_TABLE

## Use

You need the sign-off command `signoff`, which is installed on the project's machines and
is not part of this repository, together with ngspice, Python 3 and the sky130A PDK under
`PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` counts as signed off. While
any row or part is on `signoff/pending`, the run ends `SIGNOFF OPEN`.

On a fresh machine these two commands install what the project needs and run its tests and
the whole sign-off:

```
python3 -m pip install -e ".[test]"
make ci
```

`.ci/run` does the same, and installs `make` first where it is missing. `make sim` runs the
function testbench at tt and prints f1, f2 and alpha_select. `make test` runs the Python
tests of the measurement package alone, and `make gmid` writes the kit's gm/ID tables to
`build/gmid`.

## Files

| Path | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit per block, and the top level `capmon` |
| `benches/` | ngspice decks and the command testbenches with their harness |
| `capmon/` | Python package that reads wrdata files and measures frequency, alpha, overshoot, start-up time and offset |
| `scripts/` | gm/ID sweep of the kit's devices, testbench timing report |
| `signoff/` | `capmon.toml`, its copy of the locked limits, and `pending` |
| `tests/` | pytest suite, its generated inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table and design notes |

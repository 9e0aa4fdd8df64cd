# munodt

munodt is the read-data receiver slice for one DQ pin and its forwarded DQS pair of a memory controller's DRAM
interface, at transistor level on the ASAP7 predictive FinFET kit at 0.7 V. It receives 12 Gb/s NRZ on a
single-ended DQ, with a 6 GHz differential DQS whose two edges clock a half-rate receiver, and delivers eight bits at
a time on a 1.5 GHz receive clock.

```
 DQ pad ---+-- odt_array (u=4) to VDD
           +-- ctle (against VREF) --+--> slicer_e (CLK_E) --+
                                     +--> slicer_o (CLK_O) --+--> demux 1:8 --> D[7:0], RX_CLK
 DQS_T/DQS_C pads -- odt_array (u=4) each
           +-- dqs_amp (read gate) --> code cells on the held code --> CLK_E, CLK_O
 RCAL pin -- replica odt_array (u=1) -- 200 ohm off chip
```

The terminations are binary-weighted PMOS arrays with a series resistor in every leg, after the digitally
adjustable resistor of Gabara and Knauer (1992). A replica of one fin per half-LSB is calibrated against an external
200 ohm resistor, and the held code E (0 to 127 replica fins) sets the three pin arrays and every stage of the strobe
delay line, so the strobe delay stays put over corners.

## Results

Figures come from the schematic netlists with 0.15 fF of wire load on every net, simulated in ngspice.

Lane figures are from `signoff sim signoff/munodt.toml lane --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at commit
`ee990da`, and `make test` on clean clones at commits `f509a53` and `5d8187a` gave the same values; ODT figures are from the `odt`
bench at each corner in that same `make test`. The model rows, the offset and the logic are not built
yet (see `signoff/pending`).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 bits compared, errors | at least 254, 0 | 264, 0 | 264, 0 | 264, 0 | 264, 0 | 264, 0 |
| Eye height at the slicer input (mV) | at least 60 at ss | 126.5 | 129.8 | 122.9 | 176.4 | 156.4 |
| Eye width at the slicer input (UI) | at least 0.40 at ss | 0.902 | 0.820 | 0.832 | 0.926 | 0.897 |
| Sampling point from the eye centre (ps) | at most 8 (stretch 4) | 2.7 | 5.0 | 4.5 | 7.4 | 6.3 |
| Energy (pJ/bit) | at most 1.2 at tt | 0.795 | 0.704 | 0.713 | 0.907 | 0.917 |
| Held code E (replica fins) | | 87 | 105 | 115 | 71 | 75 |
| Slicer aperture t_ap (ps) | | 3.4 | 4.4 | 4.1 | 3.1 | 2.8 |
| ODT on DQ, DQS_T, DQS_C (ohm) | 45 to 55 | 50.4 | 49.8 | 49.7 | 49.7 | 49.9 |
| ODT large-signal R, 0.30 V to VDD, worst from R(VDD/2) | within 15 % | -5.8 % | -7.1 % | -8.2 % | -4.3 % | -5.4 % |

The channel is the bench's own 50 ohm stripline ladder: 9.01 dB of insertion loss at 6 GHz, and its transient pulse
agrees with the inverse FFT of its S21 within 0.29 % of the peak (`channel` bench).

![Eye at the slicer input, tt](docs/plots/eye_tt.png)


## Using it

The project needs the sign-off command `signoff`, installed on the machine, which judges every figure against the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. What is still open is listed in
`signoff/pending`, with its reason.

| Command | What it does |
|---|---|
| `make lane` | the lane on transistors at the typical corner: its figures, and the eye plot in `docs/plots/eye_tt.png` |
| `make test` | netlists from the schematics, the unit tests, then `signoff run signoff/munodt.toml` over every corner |

The tools are xschem, ngspice with the kit's BSIM-CMG model, Python 3 with numpy, scipy, matplotlib, pytest and
cocotb, and the sign-off command. `.ci/run` installs the Python packages into `build/venv` and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols |
| `spice/` | the levels above them, written by hand |
| `benches/` | ngspice testbench decks, the bench channel and the behavioural stand-ins |
| `model/munodt/` | the bench script (`python -m munodt.bench NAME`) and the models |
| `model/tests/` | unit tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/cases/` | test inputs written for this project |
| `docs/` | datasheet, review table, failure notes, plots |

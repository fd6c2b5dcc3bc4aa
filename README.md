# huncasc

huncasc is a 2.4 GHz differential class-E power amplifier IP for the radio of a wireless sensor
chip on SKY130. Above a boundary amplitude A_b = 0.5 the switches are driven by pulse-width
pulse-position modulation (master mode). Below it the pulse width is held at 185 ps and the envelope
moves the cascode gate, V_G = aA + b (slave mode), so small envelopes still reach the output and an
OFDM envelope can be carried without a supply modulator. At reset a successive-approximation loop
through the PA's own envelope detector and comparator sets a, so that the two modes meet at A_b.

```
                    SLAVE                                          VDRAIN
 PWM_P,PWM_N ──►┌───────────┐ DP,DN ┌──────────────────┐ XP,XN ┌─────────┐ OUTP
 PWS_P,PWS_N ──►│ drv       ├──────►│ core             ├──────►│ match   ├──► 50 ohm
                │ mux+taper │       │ final inverter,  │       │ coils,  │ OUTN  differential
                └───────────┘       │ switch, cascode  │       │ MIM     │
                                    └────────▲─────────┘       └────┬────┘
                                             │ VG                   │ OUTP,OUTN
 VENV,VB ─►┌───────────┐ VDAC ┌───────────┐  │                 ┌────▼────┐ VDET  ┌───────┐
 VREFH   ─►│ dac       ├─────►│ buf       ├──┘                 │ det     ├──────►│ cmp   ├─► CMP
           │ R-string, │      │ Miller,   │                    │ diode   ├──────►│Strong-│◄─ CLK
           │ VG mux    │      │ VG bypass │                    │ hold    │ VHOLD │ ARM   │
           └─────▲─────┘      └───────────┘                    └────▲────┘       └───────┘
                 │ CODE[5:0], SLAVE                                 │ HOLD
           ┌─────┴──────────────────────────────────────────────────┴───────────────────────┐
           │ ctrl (SystemVerilog): SAR over CODE, one decision per CLK cycle                 │◄─ CLK,
           └─────────────────────────────────────────────────────────────────────────────────┘   RST_N, MODE
```

## Results

These figures come from `signoff run signoff/huncasc.toml` in `.ci/run` on a clean clone of commit
f2dfcc0, on 2026-12-23, on an 8-core machine with nothing else running. The whole CI run took 32.8
minutes, and its decks' logs add up to 148.0 CPU-minutes (138.8 for huncasc and 9.2 for the core),
over the 130 aimed at. The buffer deck, which did not change, read 15 % slower than in the run on
fa1e059 and 36 % slower than in the run on 58df322, so the machine itself was slower (design notes,
whole circuit). The verdict on huncasc was
SIGNOFF PASS, with every row met and the three planted faults caught, and the drawn core's own
configuration, `signoff/core.toml`, also ended SIGNOFF PASS: DRC in KLayout and Magic, LVS,
extraction, core_ron on the resistance extraction (24.6 ohm at ss_hot against 25), the wiring's row
core_ron_wiring and the layout fault. Every bench that holds the core simulated its finger-merged
extraction with each terminal group's resistance from the resistance extraction, and every other
block from its schematic, the diode detector among them. The Status column is signoff's own
wording: it reads "on the schematic" because the other blocks are schematics, while its notes of
the run list the cells simulated from schematics, and the core is not among them. The EVM, average
power and model rows come from the behavioural model, whose EVM is an estimate: it replays the
model's own predistortion table on the model corrected to the transistor run, at its code and one
LSB either side. The rows marked Recorded have no limit. The pending list holds the diode
detector, whose common-mode cases, slope, level and wake-up are met but whose settling, kick on
VHOLD and DC gain miss the plan's figures, the step over the mismatch seeds (-0.36 dB at one seed,
against the 0.3 dB aimed at), and the CPU time.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak differential output power into 50 ohm, extracted core | at least 12 | 12.763 | dBm | ss_hot | 12.763 | 14.101 | met on the schematic |
| Power-added efficiency at peak, extracted core | at least 20 | 22.911 | % | ss_hot | 22.911 | 27.622 | met on the schematic |
| Total DC power at peak, all supplies, typical | at most 100 | 89.027 | mW | tt | 89.027 | 89.027 | met on the schematic |
| Largest cascode drain-to-gate voltage at peak, extracted core | at most 5 | 3.5638 | V | ff_hot | 2.3548 | 3.5638 | met on the schematic |
| Largest switch drain-source voltage at peak, extracted core | at most 1.98 | 1.817 | V | ff_hot | 1.5506 | 1.817 | met on the schematic |
| AM-AM strictly rising over 12 log-spaced amplitudes after calibration (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Output span of that monotonic AM-AM, peak over lowest amplitude | at least 30 | 32.677 | dB | ss_cold | 32.677 | 35.331 | met on the schematic |
| Calibration finished, from the release of reset | at most 150 | 133.16 | ns | tt | 133.16 | 133.16 | met on the schematic |
| Output step across the mode boundary after calibration | at least -1, at most 1 | -0.21308 | dB | ss_hot | -0.21308 | -0.018475 | met on the schematic |
| The same step over a fixed-seed mismatch run, comparator and detector included | at least -1, at most 1 | -0.36167 | dB | tt sample 3 | -0.36167 | -0.04417 | met on the schematic |
| EVM with predistortion, 64-QAM OFDM, on the model (an estimate) | at most 3 | 1.7143 | % | ss_hot | 1.4229 | 1.7143 | met on the schematic |
| Stretch: average output power with EVM under 5 %, on the model | at least 6 | 7.2598 | dBm | ss_hot | 7.2598 | 8.6943 | met on the schematic (stretch) |
| Model AM-AM against the transistors at eight amplitudes | at most 0.5 | 0.29533 | dB | ss_hot | 0.12091 | 0.29533 | met on the schematic |
| Whole circuit calibrates after reset, then amplifies in order (1 = yes), typical | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole circuit calibrates after reset, then amplifies in order (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Phase margin of the cascode-gate Miller buffer, unity gain, loaded by its cascode gates | at least 45 | 58.751 | deg | ff_hot | 58.751 | 63.812 | met on the schematic |
| Failures of the calibration logic's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations left by the flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5 % derate | at least 0 | 0.2602 | ns | tt | 0.2602 | 0.2602 | met |
| Worst hold slack, slow corner, 5 % derate | at least 0 | 0.5204 | ns | tt | 0.5204 | 0.5204 | met |
| Worst setup slack, fast corner, 5 % derate | at least 0 | 0.9228 | ns | tt | 0.9228 | 0.9228 | met |
| Worst hold slack, fast corner, 5 % derate | at least 0 | 0.1232 | ns | tt | 0.1232 | 0.1232 | met |
| Recorded: H2 of the differential output at peak, extracted core | no limit | -50.108 | dBc | tt | -55.195 | -43.758 | measured on the schematic (stretch) |
| Recorded: H3 of the differential output at peak, extracted core | no limit | -42.543 | dBc | tt | -44.028 | -39.599 | measured on the schematic (stretch) |
| Recorded: H3 power into the 50 ohm load at peak, extracted core | no limit | -28.606 | dBm | tt | -31.036 | -25.497 | measured on the schematic (stretch) |
| Recorded: 4.8 GHz common mode on each output at peak, extracted core | no limit | 0.40591 | V | tt | 0.30665 | 0.51134 | measured on the schematic (stretch) |
| Recorded: that common mode against the larger output's fundamental, extracted core | no limit | -5.8286 | dBc | tt | -7.2989 | -4.0299 | measured on the schematic (stretch) |
| Largest cascode drain-to-gate voltage in the first 2 ns of a burst, extracted core | at most 5 | 3.9002 | V | ff_hot | 2.7449 | 3.9002 | met on the schematic |
| Largest switch drain-source voltage in the first 2 ns of a burst, extracted core | at most 1.98 | 1.8463 | V | ff_hot | 1.5716 | 1.8463 | met on the schematic |
| Worst wiring section of the drawn core, current over the kit's electromigration limit at peak | at most 1 | 0.51949 |  | ss_cold | 0.49383 | 0.51949 | met on the schematic |

## Running it

The main job, the whole circuit calibrating after reset and then amplifying a staircase of
amplitudes at the typical corner (4 to 5 minutes on one core of an idle machine):

    make system

Any bench of `signoff/huncasc.toml` runs the same way at any corner, for example the model at the
slow, cold corner or the buffer at the fast one:

    make model CORNER=ss_cold
    make buffer CORNER=ff_hot

The corners are tt, ss_cold, ss_hot and ff_hot. The logic's testbench and the OpenROAD flow have
no corners of their own (`make logic`, `make flow`). The core's layout and its extractions (every
bench that holds the core simulates the finger-merged one with each terminal group's resistance
reduced from the resistance extraction), the block decks at the crossings of the operating range,
and the datasheet's figures from the last sign-off run:

    make layout extracted
    make crossing
    make plots LABEL="CI run, commit abc1234"

Two runs are too long for CI and are recorded in the design notes: the peak bench on the core's
whole resistance extraction at every corner (about 7 minutes a run), and the peak bench with the
50 ohm load split into 25 ohm a side to ground (the output's common mode then has a load):

    make peak-rc
    make split

The tests of the measurement, stimulus, model, flow and plot scripts:

    make test

Every make target installs the pinned Python packages of `requirements.txt` where they are
missing, into the `python3` on the PATH (or `make PYTHON=...`), before its first use.

The project needs the `signoff` command, which judges every row of the specification at every
corner (`signoff run signoff/huncasc.toml`). Only a last line of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, with its reason. signoff
checks no current density, so two checks of our own stand beside it, each run by signoff as a
bench with its row: the em bench (`make em CORNER=ff_hot`) holds every strap and via array of the
drawn core's current paths to the kit's electromigration limits, and the core_wiring bench of
`signoff/core.toml` holds the on-resistance that the core's wiring adds. The other
tools are ngspice with its d_cosim and Icarus Verilog, on the SKY130 PDK under `$PDK_ROOT`,
Magic, Netgen and KLayout for the drawn core, the OpenROAD flow scripts under `$FLOW_HOME` with
OpenROAD and Yosys for the logic, and Python 3 with pip.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top `huncasc.spice` |
| layout/ | the core's gdstk script, which also lists its current paths for the em bench, the finger merge and resistance reduction of its extraction, and its picture |
| rtl/ | the calibration and mode logic |
| benches/ | the ngspice decks, the stimulus generator, the measurement scripts, the model bench's decks and runner, and the logic's testbenches |
| model/ | the behavioural model: AM-AM and AM-PM in both modes, the calibration search, the OFDM replay |
| flow/ | the logic through the stock OpenROAD flow on sky130hd, with its constraints and timing pass |
| tables/ | gm/ID and inverter delay tables with their generator (`make tables`) |
| signoff/ | the configurations (the whole IP and the drawn core), the locked limits and the pending list |
| tests/ | tests of the scripts, with tests/cases and tests/faults |
| doc/ | the datasheet and its figures with their script, the design review and the design notes |

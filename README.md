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
           │ R-string, │      │ Miller,   │                    │ diode,  ├──────►│Strong-│◄─ CLK
           │ VG mux    │      │ VG bypass │                    │ hold    │ VHOLD │ ARM   │
           └─────▲─────┘      └───────────┘                    └────▲────┘       └───────┘
                 │ CODE[5:0], SLAVE                                 │ HOLD
           ┌─────┴──────────────────────────────────────────────────┴───────────────────────┐
           │ ctrl (SystemVerilog): SAR over CODE, one decision per CLK cycle                 │◄─ CLK,
           └─────────────────────────────────────────────────────────────────────────────────┘   RST_N, MODE
```

## Results

RESULTS_TABLE

## Running it

The main job, the whole circuit calibrating after reset and then amplifying a staircase of
amplitudes at the typical corner (about 15 minutes on one core):

    make system

The tests of the measurement, stimulus and timing scripts:

    python3 -m pytest -q tests

The project needs the `signoff` command, which judges every row of the specification at every
corner (`signoff run signoff/huncasc.toml`). Only a last line of SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, with its reason. The other
tools are ngspice with its d_cosim and Icarus Verilog, on the SKY130 PDK under `$PDK_ROOT`, and
Python 3 with NumPy and pytest.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top `huncasc.spice` |
| rtl/ | the calibration and mode logic |
| benches/ | the ngspice decks, the stimulus generator and the measurement script |
| tables/ | gm/ID and inverter delay tables with their generator (`make tables`) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the scripts, with tests/cases and tests/faults |
| doc/ | the datasheet, the design review and the design notes |

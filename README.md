# mellow-quad

mellow-quad is a second-order gm-C low-pass filter IP for the always-on sensor channel of a
low-power microcontroller on IHP SG13G2. It sits between a sensor pin and the ADC, runs from
1.2 V on about 1.8 uW, and tunes its own corner to 10 kHz from the chip's 1 MHz clock
whenever the controller asks. The transconductors are quasi-floating-gate VDBAs: each input
pair sees its signal through two equal MIM capacitors, so it takes half the input, and an off
PMOS holds each gate's DC level.

```
 vin --10k--> P1 [gm1] Z1 --C1            VDBA1: one unit and buffer 1
              N1 <----------------------------------------------+
                  Z1 -> [buf1] W1 -> P2 [2 x gm1] Z2 --C2         |   VDBA2: two units and buffer 2
                                    N2 <----+   Z2 -> [buf2] W2 = vout --> ADC (2 pF)
                                            +------------------------+

 calibration: cal_fsm (SAR) --code[4:0]--> every tail DAC (units, buffers, replica)
              replica unit integrates a ladder step onto CR (C/8) for 32 cycles,
              StrongARM comparator with an auto-zeroed preamplifier checks it against the ladder tap
```

## Results

First transistor cut, schematic with estimated wire loads, from the sign-off run of the
commit before this table was filled in (`signoff run signoff/mellow_quad.toml` in
`.ci/run`, commit d2dd5f9). Corners: tt (1.2 V,
27 C), ss_cold (1.08 V, 0 C, passives wcs), ff_hot (1.32 V, 70 C, passives bcs).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| f0 after calibration (-90 degree point) | 9.5 to 10.5 kHz | 10.01 kHz | 9.75 kHz | 9.80 kHz | met |
| f0, ten mismatch seeds at tt | 9.5 to 10.5 kHz | 9.79 to 10.49 kHz | | | met |
| code left by the calibration | | 17 | 17 | 17 | |
| cycles from cal_en to cal_done | at most 250 | 226.3 | 226.3 | 226.3 | met |
| supply power, calibration off | at most 3.6 uW | 1.80 uW | 1.57 uW | 2.22 uW | met (tt) |
| THD, 150 mVpp at 2 kHz | at most -40 dBc | -61.7 dBc | -59.9 dBc | -50.8 dBc | met |
| output noise, 100 Hz to 100 kHz | at most 150 uVrms | 156.3 uVrms | 143.3 uVrms | 178.0 uVrms | missed, pending |
| buffer gain Vw/Vz at 1 kHz (worst VDBA) | at least 0.95 | 0.9993 | 0.9992 | 0.9989 | met |
| low-frequency corner at 70 C | at most 20 Hz | 0.20 Hz | 0.16 Hz | 0.26 Hz | met |
| 2 kHz tone gain | -0.5 to 0.5 dB | 0.006 dB | | | met |
| gain at 100 kHz | at most -30 dB | -39.6 dB | -40.1 dB | -39.9 dB | met |
| f0 with ibias at 80 and 125 nA (own row) | 9.5 to 10.5 kHz | 9.31 and 10.14 kHz | | | 80 nA missed, pending |
| comparator threshold error (own row) | within 2 mV | 0.09 mV | -0.01 mV | 0.11 mV | met |
| unknown FSM outputs after reset | 0 | 0 | | | met |

The -3 dB point after calibration is 11.0, 10.7 and 10.6 kHz, and f0 before trim, at code 16,
is 9.79, 9.53 and 9.64 kHz. The sign-off run took 15 minutes on 8 cores (106 minutes of CPU),
and one whole-filter run at tt takes about 4.4 minutes of CPU (three runs one at a time took
793 s).

Only `SIGNOFF PASS` is signed off. The run ends `SIGNOFF OPEN`: everything that fails is on
the pending list, signoff/pending, which says why. The noise row is missed, and the stability,
start-up, model and flow benches and the layout are not built yet.

## Use

| command | what it does |
|---|---|
| `make typ` | the whole filter at tt: calibration with the FSM in d_cosim, then .ac, .noise and the 2 kHz tone |
| `make test` | the script and logic tests, then the whole sign-off; this is what CI runs |
| `make corners`, `make mc` | the whole filter at every corner, and with ten fixed mismatch seeds at tt |

Tools the project needs: signoff (the sign-off command, whose last line is the verdict),
ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog, Python 3 with NumPy and
pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages into
a venv of the checkout and runs `make test`.

No own script of the two IHP rules that the specification names (LU.b and the wide-line
spacing) is written, because the DRC in signoff runs the kit's KLayout deck with its FEOL,
BEOL and recommended rules, which hold LU.b, M1.e, M1.f, Mn.e, Mn.f and TM2.bR.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; the reason for each size is beside the device |
| rtl/ | cal_fsm.sv and its d_cosim wrapper |
| benches/ | the benches that signoff runs |
| measure/ | f0 and THD extraction from ngspice output |
| tests/ | script tests, logic tests, planted faults and their inputs |
| doc/ | datasheet, design review, design failures |
| signoff/ | configuration, the locked limits and the pending list |

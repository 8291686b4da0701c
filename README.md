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
commit that holds this file (`signoff run signoff/mellow_quad.toml`). Corners: tt (1.2 V,
27 C), ss_cold (1.08 V, 0 C, passives wcs), ff_hot (1.32 V, 70 C, passives bcs).

RESULTS_TABLE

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

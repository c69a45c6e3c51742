# Study

The study sets our cells beside the figures of the paper titled Structured Approach for
Designing 4:2 Compressor. It compares and never gates: the paper's figures come from a
45 nm process at 1.2, 0.8 and 0.6 V, ours from SKY130 at the specification's corners.

## The compressor over the 32 vectors

benches/cmp42_vectors.sp drives emq_cmp42_1 through all 32 input vectors in a Gray code,
3 ns a vector, so that one input changes each time and S changes every time. Each input
comes from an inverter at our sizes, and S, C and COUT each drive one. The deck reads
the settled levels before each new vector against its own table of the paper's S, C and
Cout equations, and times S from the input that changed. The cell runs on its own
supply, so the power below is the compressor's alone, averaged over the 96 ns sequence.

| run | corner | wrong outputs | power (uW) | slowest input to S (ps) |
|---|---|---|---|---|
| extracted cell | tt, 1.80 V, 25 C | 0 | 17.33 | 1094 |
| extracted cell | ss, 1.60 V, 100 C | 0 | 14.06 | 1785 |
| schematic, no wiring | tt, 1.80 V, 25 C | 0 | 6.49 | 378 |

The rows come from `signoff sim signoff/emq.toml cmp42_vectors --corner tt --samples 0`
(with `--corner ss`, and with `--schematic` for the last row) at the commit that adds
this study. The sign-off run of the same commit finds no wrong output in any of its 30
mismatch samples at tt.

The paper's design CCAA uses the same modules (Table 2, row 9):

| supply | power (uW) | delay (ns) | power-delay product (fJ) | transistors |
|---|---|---|---|---|
| 1.2 V | 0.96 | 0.20 | 0.20 | 36 |
| 0.8 V | 0.33 | 0.44 | 0.15 | 36 |
| 0.6 V | 0.15 | 1.19 | 0.18 | 36 |

Our cell has 46 transistors: the paper's modules add up to 38 (two of 9, two of 6 and two
multiplexers of 4), to which we add the X3 inverter that the COUT multiplexer needs and
the three output inverters. Our copy of the paper does not give its input sequence or
rate, so its power and ours do not describe the same activity.

The schematic row has neither junction nor wiring capacitance, and the extracted cell has
both. The cell is two rows high and its modules are joined on met2 and met3, which puts
61 fF of wiring capacitance on it (sign-off's emq_cmp42_1.wiring_fF), against 7 to 10 fF
on each of our single-row cells, so most of the rise in power and delay is the layout's.

## The XNOR lag of Fig. 3(b) against Fig. 3(c)

Both XOR-XNOR modules of the paper make the XNOR output H_P from the XOR output H with an
explicit inverter, so X_N of our cells follows X by one inverter delay. benches/xnor_lag.sp
runs emq_xnx2b_1 (Fig. 3(b), ten transistors) and emq_xnx2_1 (Fig. 3(c), nine transistors)
in one ngspice session. Each cell has its own supply and its own pair of input inverters at
our sizes, both pairs fed by the same two sources, and X and X_N of each cell drive one
inverter each. A and B walk the 2-bit Gray code forward and back (AB = 00, 01, 11, 10, 00,
10, 11, 01, 00), 2 ns a vector. Each input therefore toggles both ways with the other input
low and with it high, and X rises four times and falls four times.

The lag is timed from X crossing vdd/2 to X_N crossing vdd/2. The bench averages it over
the four falling and the four rising edges of X_N separately (xnx2b_lag_fall_ps,
xnx2b_lag_rise_ps) and reports the mean of the two (xnx2b_lag_ps, and the same for xnx2).
Power is the mean drawn from the cell's own supply over the eight transitions. The charge
that the transmission gates pass from A and B to X comes from the input inverters, which
have their own supply, and is not counted.

| run | corner | lag 3(b) (ps) | lag 3(c) (ps) | power 3(b) (uW) | power 3(c) (uW) | power 3(b) over 3(c) |
|---|---|---|---|---|---|---|
| extracted cells | tt, 1.80 V, 25 C | 74.7 | 71.6 | 9.99 | 4.23 | 2.36 |
| extracted cells | ss, 1.60 V, 100 C | 135.7 | 129.1 | 8.13 | 3.46 | 2.35 |
| schematic, no wiring | tt, 1.80 V, 25 C | 44.2 | 43.5 | 4.80 | 2.13 | 2.25 |

The rows come from `signoff sim signoff/emq.toml xnor_lag --corner tt --samples 0` (with
`--corner ss`, and with `--schematic` for the last row) at the commit that adds this
study. In every row X_N rises later than it falls, for example 82.0 ps against 67.3 ps
for emq_xnx2b_1 at tt.

The paper gives the power of each module alone in Table 1 (Power Consumption of XOR
Modules), from a 45 nm process with every PMOS device sized at 450 nm and every NMOS device
at 225 nm:

| supply | power 3(b) (uW) | power 3(c) (uW) | 3(b) over 3(c) |
|---|---|---|---|
| 1.2 V | 1.24 | 0.38 | 3.3 |
| 0.8 V | 0.48 | 0.16 | 3.0 |
| 0.6 V | 0.25 | 0.09 | 2.8 |

The paper explains the difference in its Simulation Results section. In 3(b) the input
inverter drives the gates of the PMOS devices of the transmission gates, which are twice
the size of the NMOS devices, so the inverter carries the larger capacitive load. The
paper states the extra delay of the XNOR output (New Design of 4:2 Compressor) but gives
no figure for it.

Our run agrees with the paper on the direction. emq_xnx2b_1 draws 2.4 times the power of
emq_xnx2_1 at both corners, against 2.8 to 3.3 times in the paper. In our circuits the A_N
inverter of emq_xnx2b_1 drives a PMOS gate, which that of emq_xnx2_1 does not, and
emq_xnx2b_1 also has a B_N inverter that switches with every change of B. The bench does
not separate these two contributions. The lags of the two cells are within 7 ps of each
other, as expected when both use the same output inverter into the same load. Note that
both circuits are rebuilt from the paper's text, because our copy lacks the drawings, and
the paper does not give its input sequence or rate, so only the ratios are compared.

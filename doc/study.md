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

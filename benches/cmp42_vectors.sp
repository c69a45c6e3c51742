emq_cmp42_1 against the paper's S, C and COUT equations over all 32 input vectors

* The inputs step through a 5-bit Gray code, X1 its most significant bit, so each vector
* changes one input and S changes on every one. On the extracted cell at ss, S settles at
* most 1.8 ns after an input changes, so 3 ns a vector leaves room.
.param t_vector = 3n
.csparam t_vector = {t_vector}

* supplies, the cell alone on vcell
VCELL vcell 0 {vdd}
VDRIVE vdrive 0 {vdd}

* neighbouring cell at the library's sizes
.subckt bench_inv a y vgnd vpwr
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends

* sources, the complement of each bit
VX1 x1_drive 0 PULSE({vdd} 0 {16*t_vector} 50p 50p {16*t_vector-50p} {64*t_vector})
VX2 x2_drive 0 PULSE({vdd} 0 {8*t_vector} 50p 50p {16*t_vector-50p} {32*t_vector})
VX3 x3_drive 0 PULSE({vdd} 0 {4*t_vector} 50p 50p {8*t_vector-50p} {16*t_vector})
VX4 x4_drive 0 PULSE({vdd} 0 {2*t_vector} 50p 50p {4*t_vector-50p} {8*t_vector})
VCIN cin_drive 0 PULSE({vdd} 0 {t_vector} 50p 50p {2*t_vector-50p} {4*t_vector})

* drivers
XDRIVEX1 x1_drive x1 0 vdrive bench_inv
XDRIVEX2 x2_drive x2 0 vdrive bench_inv
XDRIVEX3 x3_drive x3 0 vdrive bench_inv
XDRIVEX4 x4_drive x4 0 vdrive bench_inv
XDRIVECIN cin_drive cin 0 vdrive bench_inv

xdut x1 x2 x3 x4 cin 0 0 vcell vcell c cout s emq_cmp42_1

* loads
XLOADS s s_load 0 vdrive bench_inv
XLOADC c c_load 0 vdrive bench_inv
XLOADCOUT cout cout_load 0 vdrive bench_inv

* Keep the largest step at 10 ps: at 20 ps the ss run stopped on a timestep too small, and
* at 200 ps the settled levels drifted by up to 2% of vdd.
.tran 10p {32*t_vector} 0 10p

.control
run

* ngspice's control language reads a missing or garbled vector as false without an error, so
* the run is usable only where each check passes; otherwise no figures are printed, and every
* row of the specification that reads them fails.
let stop = time[length(time) - 1]
if stop ge 32 * t_vector * 0.999999
  set whole_run
else
  echo "cmp42_vectors: the run stopped at $&stop s, short of 32 vectors"
end
unlet stop

* uniform grid
linearize
let step = time[1] - time[0]
let per_vector = floor(t_vector / step + 0.5)
let supply = v(vcell)[0]
let half = supply / 2

* expected outputs by the paper's equations, one row per vector in the order applied:
* vector, X1 X2 X3 X4 CIN, then S C COUT
compose table values
+  0   0 0 0 0 0   0 0 0
+  1   0 0 0 0 1   1 0 0
+  2   0 0 0 1 1   0 1 0
+  3   0 0 0 1 0   1 0 0
+  4   0 0 1 1 0   0 1 0
+  5   0 0 1 1 1   1 1 0
+  6   0 0 1 0 1   0 1 0
+  7   0 0 1 0 0   1 0 0
+  8   0 1 1 0 0   0 0 1
+  9   0 1 1 0 1   1 0 1
+ 10   0 1 1 1 1   0 1 1
+ 11   0 1 1 1 0   1 0 1
+ 12   0 1 0 1 0   0 1 0
+ 13   0 1 0 1 1   1 1 0
+ 14   0 1 0 0 1   0 1 0
+ 15   0 1 0 0 0   1 0 0
+ 16   1 1 0 0 0   0 0 1
+ 17   1 1 0 0 1   1 0 1
+ 18   1 1 0 1 1   0 1 1
+ 19   1 1 0 1 0   1 0 1
+ 20   1 1 1 1 0   0 1 1
+ 21   1 1 1 1 1   1 1 1
+ 22   1 1 1 0 1   0 1 1
+ 23   1 1 1 0 0   1 0 1
+ 24   1 0 1 0 0   0 0 1
+ 25   1 0 1 0 1   1 0 1
+ 26   1 0 1 1 1   0 1 1
+ 27   1 0 1 1 0   1 0 1
+ 28   1 0 0 1 0   0 1 0
+ 29   1 0 0 1 1   1 1 0
+ 30   1 0 0 0 1   0 1 0
+ 31   1 0 0 0 0   1 0 0

* table shape
let usable = 0
if $?whole_run and length(table) eq 288
  let usable = 1
else
  echo "cmp42_vectors: no whole run, or the table is not 32 rows of 9 numbers"
end
let row = 0
while usable and row < 32
  let numbered = table[row * 9]
  if numbered ne row
    echo "cmp42_vectors: table row $&row is numbered $&numbered"
    let usable = 0
  end
  let column = 1
  while column < 9
    let entry = table[row * 9 + column]
    if entry ne 0 and entry ne 1
      echo "cmp42_vectors: table row $&row column $&column holds $&entry, not 0 or 1"
      let usable = 0
    end
    let column = column + 1
  end
  let row = row + 1
end

* probed nets
foreach net x1 x2 x3 x4 cin s c cout xdut.h1 xdut.h1_p xdut.h2 xdut.h2_p xdut.h3 xdut.h3_p xdut.s_n xdut.c_n xdut.cout_n xdut.x1_n xdut.x3_n xdut.x4_n xdut.cin_n
  let present = 0
  if length(v($net)) eq length(time)
    let present = 1
  end
  if present eq 0
    echo "cmp42_vectors: net $net is not in the run"
    let usable = 0
  end
end

* applied inputs against the table
let row = 0
while usable and row < 32
  let settled = (row + 1) * per_vector - 1
  let column = 1
  foreach pin x1 x2 x3 x4 cin
    let applied = v($pin)[settled] gt half
    let listed = table[row * 9 + column]
    if applied ne listed
      echo "cmp42_vectors: pin $pin is $&applied in vector $&row, the table has $&listed"
      let usable = 0
    end
    let column = column + 1
  end
  let row = row + 1
end

* Settled levels, 10 ps before the next vector, as fractions of vdd. An output is wrong where
* it is above vdd/2 and not expected high or the other way round. The worst levels start at
* the rails, so a slight overshoot past a rail reads as the rail and no figure goes negative.
let wrong_outputs = 0
let worst_high_fraction = 1
let worst_low_fraction = 0
let worst_inner_high_fraction = 1
let worst_inner_low_fraction = 0
let row = 0
while usable and row < 32
  let base = row * 9
  let settled = (row + 1) * per_vector - 1

  * outputs
  let levels = vector(3)
  let levels[0] = v(s)[settled]
  let levels[1] = v(c)[settled]
  let levels[2] = v(cout)[settled]
  let index = 0
  while index < 3
    let fraction = levels[index] / supply
    let wanted = table[base + 6 + index]
    if (fraction gt 0.5) ne wanted
      let wrong_outputs = wrong_outputs + 1
    end
    if wanted eq 1 and fraction lt worst_high_fraction
      let worst_high_fraction = fraction
    end
    if wanted eq 0 and fraction gt worst_low_fraction
      let worst_low_fraction = fraction
    end
    let index = index + 1
  end

  * module outputs and inner inverters
  let bit_h1 = abs(table[base + 1] - table[base + 2])
  let bit_h2 = abs(table[base + 3] - table[base + 4])
  let bit_h3 = abs(bit_h1 - bit_h2)
  let levels = vector(13)
  let wanted_levels = vector(13)
  let levels[0] = v(xdut.h1)[settled]
  let wanted_levels[0] = bit_h1
  let levels[1] = v(xdut.h1_p)[settled]
  let wanted_levels[1] = 1 - bit_h1
  let levels[2] = v(xdut.h2)[settled]
  let wanted_levels[2] = bit_h2
  let levels[3] = v(xdut.h2_p)[settled]
  let wanted_levels[3] = 1 - bit_h2
  let levels[4] = v(xdut.h3)[settled]
  let wanted_levels[4] = bit_h3
  let levels[5] = v(xdut.h3_p)[settled]
  let wanted_levels[5] = 1 - bit_h3
  let levels[6] = v(xdut.s_n)[settled]
  let wanted_levels[6] = 1 - table[base + 6]
  let levels[7] = v(xdut.c_n)[settled]
  let wanted_levels[7] = 1 - table[base + 7]
  let levels[8] = v(xdut.cout_n)[settled]
  let wanted_levels[8] = 1 - table[base + 8]
  let levels[9] = v(xdut.x1_n)[settled]
  let wanted_levels[9] = 1 - table[base + 1]
  let levels[10] = v(xdut.x3_n)[settled]
  let wanted_levels[10] = 1 - table[base + 3]
  let levels[11] = v(xdut.x4_n)[settled]
  let wanted_levels[11] = 1 - table[base + 4]
  let levels[12] = v(xdut.cin_n)[settled]
  let wanted_levels[12] = 1 - table[base + 5]
  let index = 0
  while index < 13
    let fraction = levels[index] / supply
    if wanted_levels[index] eq 1 and fraction lt worst_inner_high_fraction
      let worst_inner_high_fraction = fraction
    end
    if wanted_levels[index] eq 0 and fraction gt worst_inner_low_fraction
      let worst_inner_low_fraction = fraction
    end
    let index = index + 1
  end
  let row = row + 1
end

* S delay
* Each vector after the first is timed from the last 50% crossing of the changed input at the
* cell's pin to the last 50% crossing of S, and the slowest is kept. A vector where S does not
* cross is left out; s_changes_timed says how many were timed.
let worst_s_delay = 0
let s_changes_timed = 0
let row = 1
while usable and row < 32
  let first = row * per_vector
  let last = (row + 1) * per_vector - 1
  let input_time = -1
  let column = 1
  foreach net x1 x2 x3 x4 cin s
    let window = v($net)[first, last]
    let span = length(window)
    let crossings = abs((window[1, span - 1] gt half) - (window[0, span - 2] gt half))
    let changed = table[row * 9 + column] ne table[(row - 1) * 9 + column]
    if changed and vecmax(crossings) gt 0
      let at = vecmax(crossings * vector(span - 1))
      let crossing_time = time[first] + step * (at + (half - window[at]) / (window[at + 1] - window[at]))
      if column lt 6 and crossing_time gt input_time
        let input_time = crossing_time
      end
      if column eq 6 and input_time ge 0
        let s_changes_timed = s_changes_timed + 1
        if crossing_time - input_time gt worst_s_delay
          let worst_s_delay = crossing_time - input_time
        end
      end
    end
    let column = column + 1
  end
  let row = row + 1
end

* Power: the mean of the cell's supply power over the whole sequence, on the uniform grid.
* Drivers and loads draw from vdrive and are not counted.
let power = -mean(v(vcell) * i(vcell))

* figures
if usable
  let power_uw = power * 1e6
  let worst_s_delay_ps = worst_s_delay * 1e12
  echo "wrong_outputs = $&wrong_outputs"
  echo "worst_high_fraction = $&worst_high_fraction"
  echo "worst_low_fraction = $&worst_low_fraction"
  echo "worst_inner_high_fraction = $&worst_inner_high_fraction"
  echo "worst_inner_low_fraction = $&worst_inner_low_fraction"
  echo "power_uw = $&power_uw"
  echo "s_changes_timed = $&s_changes_timed"
  echo "worst_s_delay_ps = $&worst_s_delay_ps"
end
.endc

.end

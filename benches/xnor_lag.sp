emq_xnx2b_1 (Fig. 3(b)) against emq_xnx2_1 (Fig. 3(c)), lag of X_N behind X and supply power

* A and B walk the 2-bit Gray code forward and back (AB = 00 01 11 10 00 10 11 01 00), so
* the eight transitions toggle each input in both directions with the other input low and
* high, and X rises four times and falls four times.
.param t_vector = 2n
.param t_edge = 50p
.csparam t_vector = {t_vector}

* supplies, each cell alone on its own
VXNX2B vxnx2b 0 {vdd}
VXNX2 vxnx2 0 {vdd}
VDRIVE vdrive 0 {vdd}

* neighbouring cell at the library's sizes
.subckt bench_inv a y vgnd vpwr
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends

* sources, the complement of each input
VA a_drive 0 PWL(0 {vdd} {2*t_vector} {vdd} {2*t_vector+t_edge} 0 {4*t_vector} 0
+ {4*t_vector+t_edge} {vdd} {5*t_vector} {vdd} {5*t_vector+t_edge} 0 {7*t_vector} 0
+ {7*t_vector+t_edge} {vdd})
VB b_drive 0 PWL(0 {vdd} {t_vector} {vdd} {t_vector+t_edge} 0 {3*t_vector} 0
+ {3*t_vector+t_edge} {vdd} {6*t_vector} {vdd} {6*t_vector+t_edge} 0 {8*t_vector} 0
+ {8*t_vector+t_edge} {vdd})

* Each cell has its own drivers, fed by the same sources, so each sees the input slopes that
* its own input capacitance gives it. Shared drivers would slow the lighter cell's inputs by
* the heavier cell's load.
XDRIVEA_XNX2B a_drive a_xnx2b 0 vdrive bench_inv
XDRIVEB_XNX2B b_drive b_xnx2b 0 vdrive bench_inv
XDRIVEA_XNX2 a_drive a_xnx2 0 vdrive bench_inv
XDRIVEB_XNX2 b_drive b_xnx2 0 vdrive bench_inv

xdut_xnx2b a_xnx2b b_xnx2b 0 0 vxnx2b vxnx2b x_xnx2b x_n_xnx2b emq_xnx2b_1
xdut_xnx2 a_xnx2 b_xnx2 0 0 vxnx2 vxnx2 x_xnx2 x_n_xnx2 emq_xnx2_1

* loads
XLOADX_XNX2B x_xnx2b x_load_xnx2b 0 vdrive bench_inv
XLOADXN_XNX2B x_n_xnx2b x_n_load_xnx2b 0 vdrive bench_inv
XLOADX_XNX2 x_xnx2 x_load_xnx2 0 vdrive bench_inv
XLOADXN_XNX2 x_n_xnx2 x_n_load_xnx2 0 vdrive bench_inv

* The two cells' lags differ by a few ps, so the largest step is held at 2 ps and the
* crossings are read on a 1 ps grid.
.tran 1p {9*t_vector} 0 2p

.control
run

* A missing or garbled vector reads as false in the control language and raises no error.
* Every check below therefore clears usable when it fails, and no figure is printed unless all
* of them pass, so the rows that read the figures fail rather than pass on zeros.
let stop = time[length(time) - 1]
if stop ge 9 * t_vector * 0.999999
  set whole_run
else
  echo "xnor_lag: the run stopped at $&stop s, short of 9 vectors"
end
unlet stop

* uniform grid
linearize
let step = time[1] - time[0]
let per_vector = floor(t_vector / step + 0.5)

* applied sequence: vector, A B, then X
compose table values
+ 0   0 0   0
+ 1   0 1   1
+ 2   1 1   0
+ 3   1 0   1
+ 4   0 0   0
+ 5   1 0   1
+ 6   1 1   0
+ 7   0 1   1
+ 8   0 0   0

* table shape
let usable = 0
if $?whole_run and length(table) eq 36
  let usable = 1
else
  echo "xnor_lag: no whole run, or the table is not 9 rows of 4 numbers"
end
let row = 0
while usable and row < 9
  if table[row * 4] ne row
    echo "xnor_lag: table row $&row is misnumbered"
    let usable = 0
  end
  let column = 1
  while column < 4
    let entry = table[row * 4 + column]
    if entry ne 0 and entry ne 1
      echo "xnor_lag: table row $&row column $&column holds $&entry, not 0 or 1"
      let usable = 0
    end
    let column = column + 1
  end
  let row = row + 1
end

* probed nets
foreach net vxnx2b vxnx2 a_xnx2b b_xnx2b x_xnx2b x_n_xnx2b a_xnx2 b_xnx2 x_xnx2 x_n_xnx2
  let present = 0
  if length(v($net)) eq length(time)
    let present = 1
  end
  if present eq 0
    echo "xnor_lag: net $net is not in the run"
    let usable = 0
  end
end

* Per cell, the levels are checked against the table at the end of each vector. Then X and
* X_N must each cross vdd/2 exactly once in every later vector, the way the table says, and
* the lag is summed by the edge of X_N (falling where X rises).
let first_sample = per_vector
let last_sample = 9 * per_vector - 1
let lag_fall = vector(2)
let lag_rise = vector(2)
let power = vector(2)
let index = 0
foreach cell xnx2b xnx2
  let supply = 0
  if usable
    let supply = v(v{$cell})[0]
  end
  let half = supply / 2
  if usable and supply le 0
    echo "xnor_lag: the supply of $cell is at $&supply V"
    let usable = 0
  end

  * settled levels
  let row = 0
  while usable and row < 9
    let settled = (row + 1) * per_vector - 1
    let wanted = vector(4)
    let wanted[0] = table[row * 4 + 1]
    let wanted[1] = table[row * 4 + 2]
    let wanted[2] = table[row * 4 + 3]
    let wanted[3] = 1 - table[row * 4 + 3]
    let column = 0
    foreach pin a b x x_n
      let level = v({$pin}_{$cell})[settled] gt half
      let listed = wanted[column]
      if level ne listed
        echo "xnor_lag: {$pin}_{$cell} is $&level at the end of vector $&row, the table has $&listed"
        let usable = 0
      end
      let column = column + 1
    end
    let row = row + 1
  end

  * crossings and lag
  let sum_fall = 0
  let sum_rise = 0
  let falls = 0
  let rises = 0
  let row = 1
  while usable and row < 9
    let first = row * per_vector
    let last = (row + 1) * per_vector - 1
    let rising = table[row * 4 + 3] - table[(row - 1) * 4 + 3]
    let crossed = vector(2)
    let net_index = 0
    foreach net x_{$cell} x_n_{$cell}
      let window = v($net)[first, last]
      let span = length(window)
      let above = window gt half
      let crossings = abs(above[1, span - 1] - above[0, span - 2])
      let count = floor(mean(crossings) * (span - 1) + 0.5)
      let direction = above[span - 1] - above[0]
      let wanted_direction = rising
      if net_index eq 1
        let wanted_direction = -rising
      end
      if count ne 1 or direction ne wanted_direction
        echo "xnor_lag: $net crosses vdd/2 $&count times in vector $&row, not once the expected way"
        let usable = 0
      else
        let at = vecmax(crossings * vector(span - 1))
        let crossed[net_index] = time[first] + step * (at + (half - window[at]) / (window[at + 1] - window[at]))
      end
      let net_index = net_index + 1
    end
    if usable
      if rising gt 0
        let sum_fall = sum_fall + crossed[1] - crossed[0]
        let falls = falls + 1
      else
        let sum_rise = sum_rise + crossed[1] - crossed[0]
        let rises = rises + 1
      end
    end
    let row = row + 1
  end
  if usable and (falls ne 4 or rises ne 4)
    echo "xnor_lag: $cell has $&falls falling and $&rises rising edges of X_N, not 4 and 4"
    let usable = 0
  end
  if usable
    let lag_fall[index] = sum_fall / falls
    let lag_rise[index] = sum_rise / rises
  end

  * Power: the mean of the cell's supply power over the eight transitions, on the uniform
  * grid. Drivers and loads draw from vdrive and are not counted.
  if usable
    let power[index] = -mean(v(v{$cell})[first_sample, last_sample] * i(v{$cell})[first_sample, last_sample])
    let drawn = power[index]
    if drawn le 0
      echo "xnor_lag: $cell draws $&drawn W from its supply, not a positive power"
      let usable = 0
    end
  end
  let index = index + 1
end

* figures
if usable
  let index = 0
  foreach cell xnx2b xnx2
    let lag_ps = (lag_fall[index] + lag_rise[index]) / 2 * 1e12
    let lag_fall_ps = lag_fall[index] * 1e12
    let lag_rise_ps = lag_rise[index] * 1e12
    let power_uw = power[index] * 1e6
    echo "{$cell}_lag_ps = $&lag_ps"
    echo "{$cell}_lag_fall_ps = $&lag_fall_ps"
    echo "{$cell}_lag_rise_ps = $&lag_rise_ps"
    echo "{$cell}_power_uw = $&power_uw"
    let index = index + 1
  end
  let power_ratio_b_over_c = power[0] / power[1]
  echo "power_ratio_b_over_c = $&power_ratio_b_over_c"
end
.endc

.end

dac_weights: differential step of each decision against its share of the DAC's full scale
* ------------------------------------------------------------------------------
* dac_weights.spice    Decision steps of both DAC sides
* ------------------------------------------------------------------------------

.include ../circuit/nitsar_dac.spice

* ==============================================================================
* Timing
* ==============================================================================

* Decisions D8 to D1 of a code of all ones come at 1 to 8 ns, every bottom
* plate returns to its sampling state at 9 ns, and the mirror decisions of a
* code of all zeros follow at 10 to 17 ns.
.param tedge = 100p
.param back  = 9n
.func ones(k)  {(9 - k)*1n}
.func zeros(k) {(18 - k)*1n}

.csparam lsb = {vref/256}

* ==============================================================================
* DACs and top-plate loads
* ==============================================================================

XDACP topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 0 nitsar_dac
XDACN topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 0 nitsar_dac

* comparator input in reset, about 17 fF, and the off switch pair, about 25 fF
XCOMPP topp 0 cap_cmim w=3.31u l=3.31u
XCOMPN topn 0 cap_cmim w=3.31u l=3.31u
XSWP   topp 0 cap_cmim w=4.03u l=4.03u
XSWN   topn 0 cap_cmim w=4.03u l=4.03u

* The top plates float, so they start from the sampled common mode.
.ic v(topp)=0.6 v(topn)=0.6

* ==============================================================================
* Bottom-plate sources
* ==============================================================================

* In the sampling state L0 and the A halves sit at VREF and the B halves at
* VSS. A decision of 1 on group j takes the P-side A half down and the
* N-side B half up, and a 0 does the mirror. After D1, L0 of the higher
* side falls.

* P side
VP0  sp0  0 PWL(0 {vref} {ones(1)} {vref} {ones(1)+tedge} 0 {back} 0 {back+tedge} {vref})
VP1  sp1  0 PWL(0 {vref} {ones(2)} {vref} {ones(2)+tedge} 0 {back} 0 {back+tedge} {vref})
VP2  sp2  0 PWL(0 0 {zeros(2)} 0 {zeros(2)+tedge} {vref})
VP3  sp3  0 PWL(0 {vref} {ones(3)} {vref} {ones(3)+tedge} 0 {back} 0 {back+tedge} {vref})
VP4  sp4  0 PWL(0 0 {zeros(3)} 0 {zeros(3)+tedge} {vref})
VP5  sp5  0 PWL(0 {vref} {ones(4)} {vref} {ones(4)+tedge} 0 {back} 0 {back+tedge} {vref})
VP6  sp6  0 PWL(0 0 {zeros(4)} 0 {zeros(4)+tedge} {vref})
VP7  sp7  0 PWL(0 {vref} {ones(5)} {vref} {ones(5)+tedge} 0 {back} 0 {back+tedge} {vref})
VP8  sp8  0 PWL(0 0 {zeros(5)} 0 {zeros(5)+tedge} {vref})
VP9  sp9  0 PWL(0 {vref} {ones(6)} {vref} {ones(6)+tedge} 0 {back} 0 {back+tedge} {vref})
VP10 sp10 0 PWL(0 0 {zeros(6)} 0 {zeros(6)+tedge} {vref})
VP11 sp11 0 PWL(0 {vref} {ones(7)} {vref} {ones(7)+tedge} 0 {back} 0 {back+tedge} {vref})
VP12 sp12 0 PWL(0 0 {zeros(7)} 0 {zeros(7)+tedge} {vref})
VP13 sp13 0 PWL(0 {vref} {ones(8)} {vref} {ones(8)+tedge} 0 {back} 0 {back+tedge} {vref})
VP14 sp14 0 PWL(0 0 {zeros(8)} 0 {zeros(8)+tedge} {vref})

* N side
VN0  sn0  0 PWL(0 {vref} {zeros(1)} {vref} {zeros(1)+tedge} 0)
VN1  sn1  0 PWL(0 {vref} {zeros(2)} {vref} {zeros(2)+tedge} 0)
VN2  sn2  0 PWL(0 0 {ones(2)} 0 {ones(2)+tedge} {vref} {back} {vref} {back+tedge} 0)
VN3  sn3  0 PWL(0 {vref} {zeros(3)} {vref} {zeros(3)+tedge} 0)
VN4  sn4  0 PWL(0 0 {ones(3)} 0 {ones(3)+tedge} {vref} {back} {vref} {back+tedge} 0)
VN5  sn5  0 PWL(0 {vref} {zeros(4)} {vref} {zeros(4)+tedge} 0)
VN6  sn6  0 PWL(0 0 {ones(4)} 0 {ones(4)+tedge} {vref} {back} {vref} {back+tedge} 0)
VN7  sn7  0 PWL(0 {vref} {zeros(5)} {vref} {zeros(5)+tedge} 0)
VN8  sn8  0 PWL(0 0 {ones(5)} 0 {ones(5)+tedge} {vref} {back} {vref} {back+tedge} 0)
VN9  sn9  0 PWL(0 {vref} {zeros(6)} {vref} {zeros(6)+tedge} 0)
VN10 sn10 0 PWL(0 0 {ones(6)} 0 {ones(6)+tedge} {vref} {back} {vref} {back+tedge} 0)
VN11 sn11 0 PWL(0 {vref} {zeros(7)} {vref} {zeros(7)+tedge} 0)
VN12 sn12 0 PWL(0 0 {ones(7)} 0 {ones(7)+tedge} {vref} {back} {vref} {back+tedge} 0)
VN13 sn13 0 PWL(0 {vref} {zeros(8)} {vref} {zeros(8)+tedge} 0)
VN14 sn14 0 PWL(0 0 {ones(8)} 0 {ones(8)+tedge} {vref} {back} {vref} {back+tedge} 0)

* source resistance
RP0  sp0  bp0  50
RP1  sp1  bp1  50
RP2  sp2  bp2  50
RP3  sp3  bp3  50
RP4  sp4  bp4  50
RP5  sp5  bp5  50
RP6  sp6  bp6  50
RP7  sp7  bp7  50
RP8  sp8  bp8  50
RP9  sp9  bp9  50
RP10 sp10 bp10 50
RP11 sp11 bp11 50
RP12 sp12 bp12 50
RP13 sp13 bp13 50
RP14 sp14 bp14 50
RN0  sn0  bn0  50
RN1  sn1  bn1  50
RN2  sn2  bn2  50
RN3  sn3  bn3  50
RN4  sn4  bn4  50
RN5  sn5  bn5  50
RN6  sn6  bn6  50
RN7  sn7  bn7  50
RN8  sn8  bn8  50
RN9  sn9  bn9  50
RN10 sn10 bn10 50
RN11 sn11 bn11 50
RN12 sn12 bn12 50
RN13 sn13 bn13 50
RN14 sn14 bn14 50

* ==============================================================================
* Run and figures
* ==============================================================================

* The differential top plate is read 50 ps before each edge, after 0.85 ns
* of settling. Each step is taken against its share of the sum of the eight
* steps of the same code (2^j/255 for group j, 1/255 for L0), so the common
* attenuation by the top-plate load is not counted as a weight error.
.control
option noinit
save v(topp) v(topn)
tran 10p 18n
linearize v(topp) v(topn)
let vd = v(topp) - v(topn)

let settled = vector(18)
let k = 0
while k < 18
  let settled[k] = vd[(k + 1)*100 - 5]
  let k = k + 1
end

let share = vector(8)
let share = 2^(7 - share)/255
let ones  = abs(settled[1,8] - settled[0,7])
let zeros = abs(settled[10,17] - settled[9,16])
let full_ones  = 8*mean(ones)
let full_zeros = 8*mean(zeros)
let error_ones  = (ones - full_ones*share)/lsb
let error_zeros = (zeros - full_zeros*share)/lsb

let gain = (full_ones + full_zeros)/(2*255*lsb)
let cp_ct = 100*(1/gain - 1)
if gain < 0.9 or gain > 1.05
  echo "Error: the DAC steps sum to $&gain of the ideal full scale"
end

* worst of both codes, with its sign
let worst = error_ones
let k = 0
while k < 8
  if abs(error_zeros[k]) > abs(error_ones[k])
    let worst[k] = error_zeros[k]
  end
  let k = k + 1
end
let worst_abs = vecmax(abs(worst))

let e8 = worst[0]
let e7 = worst[1]
let e6 = worst[2]
let e5 = worst[3]
let e4 = worst[4]
let e3 = worst[5]
let e2 = worst[6]
let e1 = worst[7]
echo "max_error_lsb = $&worst_abs"
echo "err_d8_lsb = $&e8"
echo "err_d7_lsb = $&e7"
echo "err_d6_lsb = $&e6"
echo "err_d5_lsb = $&e5"
echo "err_d4_lsb = $&e4"
echo "err_d3_lsb = $&e3"
echo "err_d2_lsb = $&e2"
echo "err_d1_lsb = $&e1"
echo "gain = $&gain"
echo "cp_ct_pct = $&cp_ct"
.endc

.end

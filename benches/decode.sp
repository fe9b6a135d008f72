bodia gain decoder, all eight codes against the truth table
.include include/blocks.spice

.param vdd=1.8 vref=0.75 ibias=1u rel_s=1k rel_p=51k cel_p=47n vcm_pk=0.05 vos_el=0.03 cload=10p

vdd vdd 0 {vdd}

* code k-1 on copy k, pins through 10 kohm as in the system
rg0x1 0 g0x1 10k
rg1x1 0 g1x1 10k
rg2x1 0 g2x1 10k
xdec1 vdd 0 g0x1 g1x1 g2x1 q1x1 q5x1 q10x1 q50x1 q100x1 b1x1 b5x1 b10x1 b50x1 b100x1 gain_decode
rg0x2 vdd g0x2 10k
rg1x2 0 g1x2 10k
rg2x2 0 g2x2 10k
xdec2 vdd 0 g0x2 g1x2 g2x2 q1x2 q5x2 q10x2 q50x2 q100x2 b1x2 b5x2 b10x2 b50x2 b100x2 gain_decode
rg0x3 0 g0x3 10k
rg1x3 vdd g1x3 10k
rg2x3 0 g2x3 10k
xdec3 vdd 0 g0x3 g1x3 g2x3 q1x3 q5x3 q10x3 q50x3 q100x3 b1x3 b5x3 b10x3 b50x3 b100x3 gain_decode
rg0x4 vdd g0x4 10k
rg1x4 vdd g1x4 10k
rg2x4 0 g2x4 10k
xdec4 vdd 0 g0x4 g1x4 g2x4 q1x4 q5x4 q10x4 q50x4 q100x4 b1x4 b5x4 b10x4 b50x4 b100x4 gain_decode
rg0x5 0 g0x5 10k
rg1x5 0 g1x5 10k
rg2x5 vdd g2x5 10k
xdec5 vdd 0 g0x5 g1x5 g2x5 q1x5 q5x5 q10x5 q50x5 q100x5 b1x5 b5x5 b10x5 b50x5 b100x5 gain_decode
rg0x6 vdd g0x6 10k
rg1x6 0 g1x6 10k
rg2x6 vdd g2x6 10k
xdec6 vdd 0 g0x6 g1x6 g2x6 q1x6 q5x6 q10x6 q50x6 q100x6 b1x6 b5x6 b10x6 b50x6 b100x6 gain_decode
rg0x7 0 g0x7 10k
rg1x7 vdd g1x7 10k
rg2x7 vdd g2x7 10k
xdec7 vdd 0 g0x7 g1x7 g2x7 q1x7 q5x7 q10x7 q50x7 q100x7 b1x7 b5x7 b10x7 b50x7 b100x7 gain_decode
rg0x8 vdd g0x8 10k
rg1x8 vdd g1x8 10k
rg2x8 vdd g2x8 10k
xdec8 vdd 0 g0x8 g1x8 g2x8 q1x8 q5x8 q10x8 q50x8 q100x8 b1x8 b5x8 b10x8 b50x8 b100x8 gain_decode

.control
set num_threads=1
op
let exp1 = vector(8) * 0
let exp5 = vector(8) * 0
let exp10 = vector(8) * 0
let exp50 = vector(8) * 0
let exp100 = vector(8) * 0
let exp1[0] = 1
let exp5[1] = 1
let exp10[2] = 1
let exp50[3] = 1
let exp100[4] = 1
let exp100[5] = 1
let exp100[6] = 1
let exp100[7] = 1
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)
let errors = 0
foreach k 1 2 3 4 5 6 7 8
  let idx = $k - 1
  foreach s 1 5 10 50 100
    let expected = exp{$s}[idx]
    let q = v(q{$s}x{$k})
    let b = v(b{$s}x{$k})
    if expected > 0.5
      if q < high
        let errors = errors + 1
      end
      if b > low
        let errors = errors + 1
      end
    else
      if q > low
        let errors = errors + 1
      end
      if b < high
        let errors = errors + 1
      end
    end
  end
end
echo "errors = $&errors"
.endc
.end

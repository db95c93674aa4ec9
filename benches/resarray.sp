Systematic ratio error of the interleaved resistor arrays

* Every branch has vdd across it, from its first end to its second end on ground, with the
* substrate on ground, so R_X/R_Y = I_Y/I_X. The figure is the largest |R_X/R_Y - 1| over
* every pair of branches with Y before X (R_B/R_A - 1 for two), printed with its sign too.

Xh24 a1_h24 0 b1_h24 0 0 resarray_high_2x4_w1p41
Va_h24 a1_h24 0 {vdd}
Vb_h24 b1_h24 0 {vdd}

Xx22 a1_x22 0 b1_x22 0 0 resarray_xhigh_2x2_w1p41
Va_x22 a1_x22 0 {vdd}
Vb_x22 b1_x22 0 {vdd}

Xh32 a1_h32 0 b1_h32 0 c1_h32 0 0 resarray_high_3x2_w0p69
Va_h32 a1_h32 0 {vdd}
Vb_h32 b1_h32 0 {vdd}
Vc_h32 c1_h32 0 {vdd}

.control
op

* branches of each cell, in the order the cells are listed above
let branches_h24 = 2
let branches_x22 = 2
let branches_h32 = 3

foreach cell h24 x22 h32
  let count = branches_{$cell}
  let worst = 0
  let later = 1
  foreach second b c d e f g h
    if later < count
      let earlier = 0
      foreach first a b c d e f g
        if earlier < later
          let signed = 100*(i(v{$first}_{$cell})/i(v{$second}_{$cell}) - 1)
          if abs(signed) > abs(worst)
            let worst = signed
          end
        end
        let earlier = earlier + 1
      end
    end
    let later = later + 1
  end
  let resistance = -v(a1_{$cell})/i(va_{$cell})
  let magnitude = abs(worst)
  echo "resarray $cell: $&count branches, R_A $&resistance ohm"
  echo "ratio_error_pct = $&magnitude"
  echo "ratio_error_signed_pct = $&worst"
end
.endc

.end

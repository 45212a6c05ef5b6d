AURVO trim DAC, tail to diode current ratio at codes 0 and 31

xzero vssa ictl_zero vssa vssa vssa vssa vssa tail_a0 tail_b0 tail_c0 tail_r0 aurvo_dac
xfull vssa ictl_full trim trim trim trim trim tail_a31 tail_b31 tail_c31 tail_r31 aurvo_dac

* supplies, ictl at mid-scale, trim pins driven high through 1 kOhm
vdda vdda 0 {vdd}
vssa vssa 0 0
rtrim vdda trim 1k
izero 0 ictl_zero 2.3u
ifull 0 ictl_full 2.3u

* tails held at their running level
vtail_a0 tail_a0 0 0.5
vtail_b0 tail_b0 0 0.5
vtail_c0 tail_c0 0 0.5
vtail_r0 tail_r0 0 0.5
vtail_a31 tail_a31 0 0.5
vtail_b31 tail_b31 0 0.5
vtail_c31 tail_c31 0 0.5
vtail_r31 tail_r31 0 0.5

.control
set num_threads=1
op
foreach stage a b c r
  let zero = -i(vtail_{$stage}0) / 2.3u
  let full = -i(vtail_{$stage}31) / 2.3u
  echo "zero_scale = $&zero"
  echo "full_scale = $&full"
end
.endc

.end

QAPG P-N chain of flq_bufp_1 and flq_bufn_1 under mismatch, 5 ns PC edges (50 MHz), PC_N 0.3 ns late

* PARAMETERS
* signoff sets vdd, the models, the temperature and the seed. The value here serves a run by hand at ff.
.param vdd=1.32
.param tq=5n pcn_delay=0.3n tin=50p
.param word=965 nbits=11                $ PRBS7 (x^7+x^6+1, seed 1111111) bits 18 to 28, LSB first: every 3-bit pattern
* The sources step through up to 20 bits, so a run may set another word and nbits.
.param per={4*tq}
.param tgrid=10p tmax=100p tstop={(nbits+2)*per}
.param cwire=0                          $ wiring on every judged output, 0 for cells that abut
.func bit(k) {floor(word/2**k) - 2*floor(word/2**(k+1))}
.csparam tq={tq} word={word} nbits={nbits} tgrid={tgrid}

* SUPPLIES AND POWER CLOCK
* Equal quarters (rise, high, fall, low) of 5 ns, PC_N the complement 0.3 ns late.
Vvdd vdd 0 {vdd}
Vvst vst 0 {vdd}
Vpc pc 0 PULSE(0 {vdd} 0 {tq} {tq} {tq} {per})
Vpcn pc_n 0 PULSE({vdd} 0 {pcn_delay} {tq} {tq} {tq} {per})

* INPUT WORD
* Bit k is applied in the middle of the high quarter of cycle k, while bufp1 holds.
Va a 0 PWL(0 {vdd*bit(0)}
+ {1*per+1.5*tq} {vdd*bit(0)} {1*per+1.5*tq+tin} {vdd*bit(1)}
+ {2*per+1.5*tq} {vdd*bit(1)} {2*per+1.5*tq+tin} {vdd*bit(2)}
+ {3*per+1.5*tq} {vdd*bit(2)} {3*per+1.5*tq+tin} {vdd*bit(3)}
+ {4*per+1.5*tq} {vdd*bit(3)} {4*per+1.5*tq+tin} {vdd*bit(4)}
+ {5*per+1.5*tq} {vdd*bit(4)} {5*per+1.5*tq+tin} {vdd*bit(5)}
+ {6*per+1.5*tq} {vdd*bit(5)} {6*per+1.5*tq+tin} {vdd*bit(6)}
+ {7*per+1.5*tq} {vdd*bit(6)} {7*per+1.5*tq+tin} {vdd*bit(7)}
+ {8*per+1.5*tq} {vdd*bit(7)} {8*per+1.5*tq+tin} {vdd*bit(8)}
+ {9*per+1.5*tq} {vdd*bit(8)} {9*per+1.5*tq+tin} {vdd*bit(9)}
+ {10*per+1.5*tq} {vdd*bit(9)} {10*per+1.5*tq+tin} {vdd*bit(10)}
+ {11*per+1.5*tq} {vdd*bit(10)} {11*per+1.5*tq+tin} {vdd*bit(11)}
+ {12*per+1.5*tq} {vdd*bit(11)} {12*per+1.5*tq+tin} {vdd*bit(12)}
+ {13*per+1.5*tq} {vdd*bit(12)} {13*per+1.5*tq+tin} {vdd*bit(13)}
+ {14*per+1.5*tq} {vdd*bit(13)} {14*per+1.5*tq+tin} {vdd*bit(14)}
+ {15*per+1.5*tq} {vdd*bit(14)} {15*per+1.5*tq+tin} {vdd*bit(15)}
+ {16*per+1.5*tq} {vdd*bit(15)} {16*per+1.5*tq+tin} {vdd*bit(16)}
+ {17*per+1.5*tq} {vdd*bit(16)} {17*per+1.5*tq+tin} {vdd*bit(17)}
+ {18*per+1.5*tq} {vdd*bit(17)} {18*per+1.5*tq+tin} {vdd*bit(18)}
+ {19*per+1.5*tq} {vdd*bit(18)} {19*per+1.5*tq+tin} {vdd*bit(19)})
Van a_n 0 PWL(0 {vdd*(1-bit(0))}
+ {1*per+1.5*tq} {vdd*(1-bit(0))} {1*per+1.5*tq+tin} {vdd*(1-bit(1))}
+ {2*per+1.5*tq} {vdd*(1-bit(1))} {2*per+1.5*tq+tin} {vdd*(1-bit(2))}
+ {3*per+1.5*tq} {vdd*(1-bit(2))} {3*per+1.5*tq+tin} {vdd*(1-bit(3))}
+ {4*per+1.5*tq} {vdd*(1-bit(3))} {4*per+1.5*tq+tin} {vdd*(1-bit(4))}
+ {5*per+1.5*tq} {vdd*(1-bit(4))} {5*per+1.5*tq+tin} {vdd*(1-bit(5))}
+ {6*per+1.5*tq} {vdd*(1-bit(5))} {6*per+1.5*tq+tin} {vdd*(1-bit(6))}
+ {7*per+1.5*tq} {vdd*(1-bit(6))} {7*per+1.5*tq+tin} {vdd*(1-bit(7))}
+ {8*per+1.5*tq} {vdd*(1-bit(7))} {8*per+1.5*tq+tin} {vdd*(1-bit(8))}
+ {9*per+1.5*tq} {vdd*(1-bit(8))} {9*per+1.5*tq+tin} {vdd*(1-bit(9))}
+ {10*per+1.5*tq} {vdd*(1-bit(9))} {10*per+1.5*tq+tin} {vdd*(1-bit(10))}
+ {11*per+1.5*tq} {vdd*(1-bit(10))} {11*per+1.5*tq+tin} {vdd*(1-bit(11))}
+ {12*per+1.5*tq} {vdd*(1-bit(11))} {12*per+1.5*tq+tin} {vdd*(1-bit(12))}
+ {13*per+1.5*tq} {vdd*(1-bit(12))} {13*per+1.5*tq+tin} {vdd*(1-bit(13))}
+ {14*per+1.5*tq} {vdd*(1-bit(13))} {14*per+1.5*tq+tin} {vdd*(1-bit(14))}
+ {15*per+1.5*tq} {vdd*(1-bit(14))} {15*per+1.5*tq+tin} {vdd*(1-bit(15))}
+ {16*per+1.5*tq} {vdd*(1-bit(15))} {16*per+1.5*tq+tin} {vdd*(1-bit(16))}
+ {17*per+1.5*tq} {vdd*(1-bit(16))} {17*per+1.5*tq+tin} {vdd*(1-bit(17))}
+ {18*per+1.5*tq} {vdd*(1-bit(17))} {18*per+1.5*tq+tin} {vdd*(1-bit(18))}
+ {19*per+1.5*tq} {vdd*(1-bit(18))} {19*per+1.5*tq+tin} {vdd*(1-bit(19))})

* CHAIN
* bufload is the next P stage that a real row would have. Its outputs are not judged.
Xbufp1 bufp1_y bufp1_y_n a a_n pc pc_n vst vdd 0 flq_bufp_1
Xbufn1 bufn1_y bufn1_y_n bufp1_y bufp1_y_n pc pc_n vst vdd 0 flq_bufn_1
Xbufp2 bufp2_y bufp2_y_n bufn1_y bufn1_y_n pc pc_n vst vdd 0 flq_bufp_1
Xbufn2 bufn2_y bufn2_y_n bufp2_y bufp2_y_n pc pc_n vst vdd 0 flq_bufn_1
Xbufload bufload_y bufload_y_n bufn2_y bufn2_y_n pc pc_n vst vdd 0 flq_bufp_1

* WIRING
Cwire1 bufp1_y 0 {cwire}
Cwire2 bufp1_y_n 0 {cwire}
Cwire3 bufn1_y 0 {cwire}
Cwire4 bufn1_y_n 0 {cwire}
Cwire5 bufp2_y 0 {cwire}
Cwire6 bufp2_y_n 0 {cwire}
Cwire7 bufn2_y 0 {cwire}
Cwire8 bufn2_y_n 0 {cwire}

.tran {tgrid} {tstop} 0 {tmax}

.control
save v(vst) v(bufp1_y) v(bufp1_y_n) v(bufn1_y) v(bufn1_y_n) v(bufp2_y) v(bufp2_y_n) v(bufn2_y) v(bufn2_y_n)
run
rusage time
linearize

* SAMPLING
* A P stage evaluates bit k in the fall and low quarters of cycle k + shift and is read late in the next high
* quarter. An N stage evaluates in the rise and high quarters of cycle k + shift and is read late in the following
* low quarter. The level of an output is its distance from the rail of the other bit, as % of VST there.
let per = 4*tq
let word_errors = 0
let worst_level_pct = 1e3
let worst_stage = 0
let worst_bit = -1
let out_high_min_pct = 1e3
let out_low_max_pct = -1e3
let offset = 0
foreach stage bufp1 bufn1 bufp2 bufn2
  let is_p = 1 - (offset - 2*floor(offset/2))
  let shift = floor((offset + 1)/2)
  let stage_level_pct = 1e3
  set levels = ""
  let rest = word
  let k = 0
  while k lt nbits
    let b = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    if is_p
      let isample = floor(((k + shift + 1)*per + 1.9*tq)/tgrid + 0.5)
    else
      let isample = floor(((k + shift)*per + 3.9*tq)/tgrid + 0.5)
    end
    let vst_v = v(vst)[isample]
    let y_pct = 100*v({$stage}_y)[isample]/vst_v
    let y_n_pct = 100*v({$stage}_y_n)[isample]/vst_v
    let word_errors = word_errors + abs((y_pct gt 50) - b) + abs((y_n_pct gt 50) - (1 - b))
    if b
      let high_pct = y_pct
      let low_pct = y_n_pct
    else
      let high_pct = y_n_pct
      let low_pct = y_pct
    end
    let level = 100 - low_pct
    if high_pct lt level
      let level = high_pct
    end
    set levels = "$levels $&level"
    if level lt stage_level_pct
      let stage_level_pct = level
    end
    if level lt worst_level_pct
      let worst_level_pct = level
      let worst_stage = offset + 1
      let worst_bit = k
    end
    if high_pct lt out_high_min_pct
      let out_high_min_pct = high_pct
    end
    if low_pct gt out_low_max_pct
      let out_low_max_pct = low_pct
    end
    let k = k + 1
  end
  echo "levels of $stage from bit 0, % of VST:$levels"
  echo "level_{$stage}_pct = $&stage_level_pct"
  let offset = offset + 1
end

* FIGURES
let word_ok = word_errors eq 0
let ok = word_ok * (worst_level_pct ge 90)
echo "word_errors = $&word_errors"
echo "worst_stage = $&worst_stage"
echo "worst_bit = $&worst_bit"
echo "out_high_min_pct = $&out_high_min_pct"
echo "out_low_max_pct = $&out_low_max_pct"
echo "worst_level_pct = $&worst_level_pct"
echo "word_ok = $&word_ok"
echo "ok = $&ok"
.endc
.end

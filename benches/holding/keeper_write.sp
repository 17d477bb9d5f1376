QAPG keeper write of flq_bufn_1, flq_xor2n_1, flq_and2n_1 and flq_bufp_1 under mismatch, trapezoidal PC at 100 MHz

* PARAMETERS
* signoff sets vdd, the models, the temperature and the seed. The value here serves a run by hand at typ.
.param vdd=1.2
.param tq=2.5n tin=50p ncycles=5
.param per={4*tq}
.param tgrid=10p tmax=50p tstop={(ncycles+0.5)*per}
.func bit(word, k) {floor(word/2**k) - 2*floor(word/2**(k+1))}

* DATA WORDS, CYCLE 0 IN BIT 0
* Cycle 0 sets the first level, and every later cycle writes the other level into both held nodes of every cell, so
* each held node is written both ways twice. The two-input gates take a new input combination in each write, so that
* every branch of the pass-gate tree pulls an evaluated node low at least once: flq_xor2n_1 goes 00 01 11 10 00 and
* flq_and2n_1 goes 00 11 01 11 10 (A B).
.param bufn_a=10 bufp_a=10
.param xor2n_a=12 xor2n_b=6
.param and2n_a=26 and2n_b=14
.param held_word=10
.csparam tq={tq} tgrid={tgrid} ncycles={ncycles} held_word={held_word}

* SUPPLIES AND POWER CLOCK
* Equal quarters (rise, high, fall, low) with PC_N the exact complement.
Vvdd vdd 0 {vdd}
Vvst vst 0 {vdd}
Vpc pc 0 PULSE(0 {vdd} 0 {tq} {tq} {tq} {per})
Vpcn pc_n 0 PULSE({vdd} 0 0 {tq} {tq} {tq} {per})

* DUAL-RAIL SOURCES OF THE N-TYPE GATES
* They drive flq_bufp_1 stages and change in the middle of the high quarter, while those hold. The N-type gate under
* test writes bit k of its word in the rise and high quarters of cycle k.
Vbufn_a bufn_a 0 PWL(0 {vdd*bit(bufn_a, 0)}
+ {0*per+1.5*tq} {vdd*bit(bufn_a, 0)} {0*per+1.5*tq+tin} {vdd*bit(bufn_a, 1)}
+ {1*per+1.5*tq} {vdd*bit(bufn_a, 1)} {1*per+1.5*tq+tin} {vdd*bit(bufn_a, 2)}
+ {2*per+1.5*tq} {vdd*bit(bufn_a, 2)} {2*per+1.5*tq+tin} {vdd*bit(bufn_a, 3)}
+ {3*per+1.5*tq} {vdd*bit(bufn_a, 3)} {3*per+1.5*tq+tin} {vdd*bit(bufn_a, 4)})
Vbufn_a_n bufn_a_n 0 PWL(0 {vdd*(1-bit(bufn_a, 0))}
+ {0*per+1.5*tq} {vdd*(1-bit(bufn_a, 0))} {0*per+1.5*tq+tin} {vdd*(1-bit(bufn_a, 1))}
+ {1*per+1.5*tq} {vdd*(1-bit(bufn_a, 1))} {1*per+1.5*tq+tin} {vdd*(1-bit(bufn_a, 2))}
+ {2*per+1.5*tq} {vdd*(1-bit(bufn_a, 2))} {2*per+1.5*tq+tin} {vdd*(1-bit(bufn_a, 3))}
+ {3*per+1.5*tq} {vdd*(1-bit(bufn_a, 3))} {3*per+1.5*tq+tin} {vdd*(1-bit(bufn_a, 4))})

Vxor2n_a xor2n_a 0 PWL(0 {vdd*bit(xor2n_a, 0)}
+ {0*per+1.5*tq} {vdd*bit(xor2n_a, 0)} {0*per+1.5*tq+tin} {vdd*bit(xor2n_a, 1)}
+ {1*per+1.5*tq} {vdd*bit(xor2n_a, 1)} {1*per+1.5*tq+tin} {vdd*bit(xor2n_a, 2)}
+ {2*per+1.5*tq} {vdd*bit(xor2n_a, 2)} {2*per+1.5*tq+tin} {vdd*bit(xor2n_a, 3)}
+ {3*per+1.5*tq} {vdd*bit(xor2n_a, 3)} {3*per+1.5*tq+tin} {vdd*bit(xor2n_a, 4)})
Vxor2n_a_n xor2n_a_n 0 PWL(0 {vdd*(1-bit(xor2n_a, 0))}
+ {0*per+1.5*tq} {vdd*(1-bit(xor2n_a, 0))} {0*per+1.5*tq+tin} {vdd*(1-bit(xor2n_a, 1))}
+ {1*per+1.5*tq} {vdd*(1-bit(xor2n_a, 1))} {1*per+1.5*tq+tin} {vdd*(1-bit(xor2n_a, 2))}
+ {2*per+1.5*tq} {vdd*(1-bit(xor2n_a, 2))} {2*per+1.5*tq+tin} {vdd*(1-bit(xor2n_a, 3))}
+ {3*per+1.5*tq} {vdd*(1-bit(xor2n_a, 3))} {3*per+1.5*tq+tin} {vdd*(1-bit(xor2n_a, 4))})
Vxor2n_b xor2n_b 0 PWL(0 {vdd*bit(xor2n_b, 0)}
+ {0*per+1.5*tq} {vdd*bit(xor2n_b, 0)} {0*per+1.5*tq+tin} {vdd*bit(xor2n_b, 1)}
+ {1*per+1.5*tq} {vdd*bit(xor2n_b, 1)} {1*per+1.5*tq+tin} {vdd*bit(xor2n_b, 2)}
+ {2*per+1.5*tq} {vdd*bit(xor2n_b, 2)} {2*per+1.5*tq+tin} {vdd*bit(xor2n_b, 3)}
+ {3*per+1.5*tq} {vdd*bit(xor2n_b, 3)} {3*per+1.5*tq+tin} {vdd*bit(xor2n_b, 4)})
Vxor2n_b_n xor2n_b_n 0 PWL(0 {vdd*(1-bit(xor2n_b, 0))}
+ {0*per+1.5*tq} {vdd*(1-bit(xor2n_b, 0))} {0*per+1.5*tq+tin} {vdd*(1-bit(xor2n_b, 1))}
+ {1*per+1.5*tq} {vdd*(1-bit(xor2n_b, 1))} {1*per+1.5*tq+tin} {vdd*(1-bit(xor2n_b, 2))}
+ {2*per+1.5*tq} {vdd*(1-bit(xor2n_b, 2))} {2*per+1.5*tq+tin} {vdd*(1-bit(xor2n_b, 3))}
+ {3*per+1.5*tq} {vdd*(1-bit(xor2n_b, 3))} {3*per+1.5*tq+tin} {vdd*(1-bit(xor2n_b, 4))})

Vand2n_a and2n_a 0 PWL(0 {vdd*bit(and2n_a, 0)}
+ {0*per+1.5*tq} {vdd*bit(and2n_a, 0)} {0*per+1.5*tq+tin} {vdd*bit(and2n_a, 1)}
+ {1*per+1.5*tq} {vdd*bit(and2n_a, 1)} {1*per+1.5*tq+tin} {vdd*bit(and2n_a, 2)}
+ {2*per+1.5*tq} {vdd*bit(and2n_a, 2)} {2*per+1.5*tq+tin} {vdd*bit(and2n_a, 3)}
+ {3*per+1.5*tq} {vdd*bit(and2n_a, 3)} {3*per+1.5*tq+tin} {vdd*bit(and2n_a, 4)})
Vand2n_a_n and2n_a_n 0 PWL(0 {vdd*(1-bit(and2n_a, 0))}
+ {0*per+1.5*tq} {vdd*(1-bit(and2n_a, 0))} {0*per+1.5*tq+tin} {vdd*(1-bit(and2n_a, 1))}
+ {1*per+1.5*tq} {vdd*(1-bit(and2n_a, 1))} {1*per+1.5*tq+tin} {vdd*(1-bit(and2n_a, 2))}
+ {2*per+1.5*tq} {vdd*(1-bit(and2n_a, 2))} {2*per+1.5*tq+tin} {vdd*(1-bit(and2n_a, 3))}
+ {3*per+1.5*tq} {vdd*(1-bit(and2n_a, 3))} {3*per+1.5*tq+tin} {vdd*(1-bit(and2n_a, 4))})
Vand2n_b and2n_b 0 PWL(0 {vdd*bit(and2n_b, 0)}
+ {0*per+1.5*tq} {vdd*bit(and2n_b, 0)} {0*per+1.5*tq+tin} {vdd*bit(and2n_b, 1)}
+ {1*per+1.5*tq} {vdd*bit(and2n_b, 1)} {1*per+1.5*tq+tin} {vdd*bit(and2n_b, 2)}
+ {2*per+1.5*tq} {vdd*bit(and2n_b, 2)} {2*per+1.5*tq+tin} {vdd*bit(and2n_b, 3)}
+ {3*per+1.5*tq} {vdd*bit(and2n_b, 3)} {3*per+1.5*tq+tin} {vdd*bit(and2n_b, 4)})
Vand2n_b_n and2n_b_n 0 PWL(0 {vdd*(1-bit(and2n_b, 0))}
+ {0*per+1.5*tq} {vdd*(1-bit(and2n_b, 0))} {0*per+1.5*tq+tin} {vdd*(1-bit(and2n_b, 1))}
+ {1*per+1.5*tq} {vdd*(1-bit(and2n_b, 1))} {1*per+1.5*tq+tin} {vdd*(1-bit(and2n_b, 2))}
+ {2*per+1.5*tq} {vdd*(1-bit(and2n_b, 2))} {2*per+1.5*tq+tin} {vdd*(1-bit(and2n_b, 3))}
+ {3*per+1.5*tq} {vdd*(1-bit(and2n_b, 3))} {3*per+1.5*tq+tin} {vdd*(1-bit(and2n_b, 4))})

* DUAL-RAIL SOURCE OF THE P-TYPE GATE
* It drives a flq_bufn_1 stage and changes in the middle of the low quarter, while that holds. flq_bufp_1 writes
* bit k in the fall and low quarters of cycle k.
Vbufp_a bufp_a 0 PWL(0 {vdd*bit(bufp_a, 0)}
+ {1*per-0.5*tq} {vdd*bit(bufp_a, 0)} {1*per-0.5*tq+tin} {vdd*bit(bufp_a, 1)}
+ {2*per-0.5*tq} {vdd*bit(bufp_a, 1)} {2*per-0.5*tq+tin} {vdd*bit(bufp_a, 2)}
+ {3*per-0.5*tq} {vdd*bit(bufp_a, 2)} {3*per-0.5*tq+tin} {vdd*bit(bufp_a, 3)}
+ {4*per-0.5*tq} {vdd*bit(bufp_a, 3)} {4*per-0.5*tq+tin} {vdd*bit(bufp_a, 4)})
Vbufp_a_n bufp_a_n 0 PWL(0 {vdd*(1-bit(bufp_a, 0))}
+ {1*per-0.5*tq} {vdd*(1-bit(bufp_a, 0))} {1*per-0.5*tq+tin} {vdd*(1-bit(bufp_a, 1))}
+ {2*per-0.5*tq} {vdd*(1-bit(bufp_a, 1))} {2*per-0.5*tq+tin} {vdd*(1-bit(bufp_a, 2))}
+ {3*per-0.5*tq} {vdd*(1-bit(bufp_a, 2))} {3*per-0.5*tq+tin} {vdd*(1-bit(bufp_a, 3))}
+ {4*per-0.5*tq} {vdd*(1-bit(bufp_a, 3))} {4*per-0.5*tq+tin} {vdd*(1-bit(bufp_a, 4))})

* DRIVERS
* Each input pair of a gate under test comes from its own gate of the other type, so that the writer pulls the held
* node through a real holding inverter.
Xbufn_da bufn_da bufn_da_n bufn_a bufn_a_n pc pc_n vst vdd 0 flq_bufp_1
Xxor2n_da xor2n_da xor2n_da_n xor2n_a xor2n_a_n pc pc_n vst vdd 0 flq_bufp_1
Xxor2n_db xor2n_db xor2n_db_n xor2n_b xor2n_b_n pc pc_n vst vdd 0 flq_bufp_1
Xand2n_da and2n_da and2n_da_n and2n_a and2n_a_n pc pc_n vst vdd 0 flq_bufp_1
Xand2n_db and2n_db and2n_db_n and2n_b and2n_b_n pc pc_n vst vdd 0 flq_bufp_1
Xbufp_da bufp_da bufp_da_n bufp_a bufp_a_n pc pc_n vst vdd 0 flq_bufn_1

* GATES UNDER TEST
* Their outputs are left open, because a load reaches the held nodes only through the holding inverters' gates.
Xbufn bufn_y bufn_y_n bufn_da bufn_da_n pc pc_n vst vdd 0 flq_bufn_1
Xxor2n xor2n_y xor2n_y_n xor2n_da xor2n_da_n xor2n_db xor2n_db_n pc pc_n vst vdd 0 flq_xor2n_1
Xand2n and2n_y and2n_y_n and2n_da and2n_da_n and2n_db and2n_db_n pc pc_n vst vdd 0 flq_and2n_1
Xbufp bufp_y bufp_y_n bufp_da bufp_da_n pc pc_n vst vdd 0 flq_bufp_1

.tran {tgrid} {tstop} 0 {tmax}

.control
save v(vst) v(xbufn.held) v(xbufn.held_n) v(xxor2n.held) v(xxor2n.held_n)
save v(xand2n.held) v(xand2n.held_n) v(xbufp.held) v(xbufp.held_n)
run
rusage time
linearize

* WRITES
* An N-type gate writes in the rise and high quarters of cycle k and holds through the fall and low quarters, a
* P-type gate half a cycle later. A held node passes a write when its level at the end of the open phase and its
* worst level through the hold phase that follows are both within 10% of VST from its new rail. The level is the
* share of VST towards that rail. The time short of the 90% mark counts from the start of the opening edge.
let per = 4*tq
let ok = 1
let worst_write_pct = 1e3
let worst_hold_pct = 1e3
let slowest_write_ns = 0
let offset = 0
foreach cell bufn xor2n and2n bufp
  let is_p = offset eq 3
  let cell_write_pct = 1e3
  let cell_hold_pct = 1e3
  let cell_short_ns = 0
  let rises = 0
  let falls = 0
  let inside = 1
  let k = 1
  while k lt ncycles
    let b = floor(held_word/2^k) - 2*floor(held_word/2^(k+1))
    let before = floor(held_word/2^(k-1)) - 2*floor(held_word/2^k)
    if b ne before
      let rises = rises + b
      let falls = falls + 1 - b
      let open_from = k*per + is_p*2*tq
      let i_from = floor(open_from/tgrid + 0.5)
      let i_end = floor((open_from + 2*tq)/tgrid + 0.5)
      let i_hold = floor((open_from + 4*tq)/tgrid + 0.5)
      let inside = inside*(i_hold lt length(v(vst)))
      let node_offset = 0
      foreach node held held_n
        let new = abs(b - node_offset)

        * A node that can't be read stays at its old rail, so that an ngspice error never leaves a pass behind.
        let end_pct = -1e3
        let hold_pct = -1e3
        let short_ns = 1e3
        let wave = (1 - new)*v(vst)
        let wave = v(x{$cell}.{$node})
        let toward = 100*(new*wave + (1 - new)*(v(vst) - wave))/v(vst)
        let end_pct = toward[i_end]
        let hold_pct = vecmin(toward[i_end, i_hold])
        let short = toward[i_from, i_end] lt 90
        let short_ns = mean(short)*length(short)*tgrid*1e9
        if end_pct lt cell_write_pct
          let cell_write_pct = end_pct
        end
        if hold_pct lt cell_hold_pct
          let cell_hold_pct = hold_pct
        end
        if short_ns gt cell_short_ns
          let cell_short_ns = short_ns
        end
        let node_offset = node_offset + 1
      end
    end
    let k = k + 1
  end

  * FIGURES OF THE CELL
  * A word without writes both ways judges nothing, and ngspice cuts a window that runs past the transient short with
  * only a warning, so both fail.
  let cell_ok = (cell_write_pct ge 90)*(cell_hold_pct ge 90)*(rises ge 1)*(falls ge 1)*inside
  echo "ok_{$cell} = $&cell_ok"
  echo "worst_write_pct_{$cell} = $&cell_write_pct"
  echo "worst_hold_pct_{$cell} = $&cell_hold_pct"
  echo "slowest_write_ns_{$cell} = $&cell_short_ns"
  let ok = ok*cell_ok
  if cell_write_pct lt worst_write_pct
    let worst_write_pct = cell_write_pct
  end
  if cell_hold_pct lt worst_hold_pct
    let worst_hold_pct = cell_hold_pct
  end
  if cell_short_ns gt slowest_write_ns
    let slowest_write_ns = cell_short_ns
  end
  let offset = offset + 1
end

* FIGURES
echo "worst_write_pct = $&worst_write_pct"
echo "worst_hold_pct = $&worst_hold_pct"
echo "slowest_write_ns = $&slowest_write_ns"
echo "ok = $&ok"
.endc
.end

flq_xor2n_1 between flq_bufp_1 stages, 100 MHz trapezoidal PC

* corner.inc holds the model section, temperature and vpk of one corner
.include corner.inc
.param tq=2.5n pcn_delay=0
.param truth=6                  $ Y = A ^ B, bit a + 2b of truth

.include flq_bufp_1.spice
.include flq_xor2n_1.spice
.include gate_core.inc

Xgate gate_y gate_y_n bufpa_y bufpa_y_n bufpb_y bufpb_y_n pc pc_n vst vdd 0 flq_xor2n_1
.end

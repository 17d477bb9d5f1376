flq_xor2n_1 between flq_bufp_1 stages, 5 ns PC edges (50 MHz), PC_N 0.3 ns late

* corner.inc holds the model section, temperature and vpk of one corner
.include corner.inc
.param tq=5n pcn_delay=0.3n
.param truth=6                  $ Y = A ^ B, bit a + 2b of truth

.include flq_bufp_1.spice
.include flq_xor2n_1.spice
.include gate_core.inc

Xgate gate_y gate_y_n bufpa_y bufpa_y_n bufpb_y bufpb_y_n pc pc_n vst vdd 0 flq_xor2n_1
.end

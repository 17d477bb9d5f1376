flq_bufp_1 / flq_bufn_1 P-N-P-N chain, 5 ns PC edges (50 MHz), PC_N 0.3 ns late

* corner.inc holds the model section, temperature and vpk of one corner
.include corner.inc
.param tq=5n pcn_delay=0.3n

.include flq_bufn_1.spice
.include flq_bufp_1.spice
.include chain_core.inc
.end

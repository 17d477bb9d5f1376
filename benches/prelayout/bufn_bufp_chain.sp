flq_bufp_1 / flq_bufn_1 P-N-P-N chain, 100 MHz trapezoidal PC

* corner.inc holds the model section, temperature and vpk of one corner
.include corner.inc
.param tq=2.5n pcn_delay=0

.include flq_bufn_1.spice
.include flq_bufp_1.spice
.include chain_core.inc
.end

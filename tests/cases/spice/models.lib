* Test corner library
.lib tt
.param rload=1k
.include "parts.inc"
.endl tt

.lib ss
.param rload=2k
.include "parts.inc"
.endl ss

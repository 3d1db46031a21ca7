* Shared load
.param cload=1p

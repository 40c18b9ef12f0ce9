Test deck
r1 a 0 $ROOT/x
.end

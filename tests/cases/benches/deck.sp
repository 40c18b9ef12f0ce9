Test deck
.include $ROOT/tests/cases/benches/part.inc
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/tests/cases/benches/program.vvp"]
.end

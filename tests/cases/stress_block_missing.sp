stress_block_missing: a deck that includes a file that is not there
.include $ROOT/stress_absent.inc
x1 vin mid pair
.end

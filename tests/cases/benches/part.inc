* Part of the test deck
r1 a 0 1k

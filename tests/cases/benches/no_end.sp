Test deck
r1 a 0 1k

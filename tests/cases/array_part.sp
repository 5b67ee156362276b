* Array part of a test deck
.SUBCKT ciestor_array a b
r1 a b 1k
.ends ciestor_array

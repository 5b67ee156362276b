* Periphery part of a test deck
.subckt ciestor_periphery a b
r1 a b 1k
.ends ciestor_periphery

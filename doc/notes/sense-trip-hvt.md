# hvt sense pull-up pulled the trip below VDD/2

The first low-leakage sense stage swapped only the pull-up, a pfet_01v8 of 1.0/0.15, for a pfet_01v8_hvt of the same size over the old stack of two nfet_01v8 at 0.42/0.5. Its trip fell from 0.505 to 0.447 VDD at ss and from 0.522 to 0.456 VDD at sf, and from 0.551 to 0.489 VDD at tt. These figures come from DC sweeps of the first inverter alone with junction areas, outside the testbenches.

The higher threshold of the hvt device moves the trip by more than width can win back, because near the trip both devices run close to threshold. A 3 um hvt pull-up lifted the tt trip only to 0.512 VDD. Lengthening the two NMOS did not help at the cold corners either. At 1.0 um the ss trip stayed at 0.445 VDD, while two devices at 0.15 um gave 0.469 VDD.

The fix is a 6 um hvt pull-up over six stacked nfet_01v8 of 0.42/0.15, whose summed length (0.9 um) is close to the old stack's 1.0 um. The trip is then within 0.013 VDD of the old stage at every corner (0.547 VDD at tt, 0.518 at ss). The note on the low-leakage sense stage gives the candidates and the runs.

* Board parts of the plan's external network; the model reads its values from this file.
rel source e1 1k
c1 e1 rc1 22n
r1a rc1 n5 150k
c5 n5 0 10.6n
r1b n5 in1 150k
r2 out1 in1 12.9meg
c3 out1 rc3 1.14n
r3 rc3 in2 2meg
r4 out2 in2 46.5meg
cl out2 0 50p

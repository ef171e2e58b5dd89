* references through their source impedances
vref vrefs 0 1.5
rvref vrefs vref 10k
iiref 0 iref 1u
riref iref 0 1g
criref iref 0 0.5p

* The cells of bench lane
* pod_legs, extracted by Magic
.subckt pod_legs DQ VSS
.ends
* slicer
.subckt slicer INP INN
.ends

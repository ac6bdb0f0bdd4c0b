* bias stand-in

.subckt bias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss
nbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss bias_model
.model bias_model wq_bias
.ends bias

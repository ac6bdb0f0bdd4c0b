* bias stand-in

.subckt bias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss
nbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend_ladder vdd vss bias_model
* vend does not follow the supply: it comes from a second instance's nb output, which wq_bias
* does not scale, and the rest of that instance is left on its own nodes
nend en vend end_pb end_ipump end_vcas end_vb0 end_vb1 end_vb2 end_vmid end_vend vdd vss end_model
.model bias_model wq_bias
.model end_model wq_bias v_nb=0.45
.ends bias

* cp stand-in: Icp = 100 uA * (icode + 1), preset to vmid or vend through 400 Ohm

.subckt cp up upb dn dnb en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd vss
npump up dn en icode0 icode1 icode2 vpre vpsel vmid vend vcp vdd vss pump_model
.model pump_model wq_pump iunit=100u rpre=400
.ends cp

* -----------------------------------------------------------------------------
* nodeset.inc  Starting point of the giga-ohm nodes
* -----------------------------------------------------------------------------
* The operating point is checked after the run, so a wrong guess cannot pass.
* The MEPR chain nodes are spread along a 0.5 V chord at 1 uA, each wake
* inverter output is low, and the servo nodes sit at vmid. Without them ngspice
* found no operating point at the slow corner with 1 uA. The bias nodes are set
* to their working values, because at ss with bcs passives and 85 C the operating
* point otherwise settled in the reference's zero-current state.
*
* The extracted MEPR is flat (xe1_e where the schematic has xe1.e), and signoff
* renames only the nets of a drawn cell that the deck instantiates itself. A
* nodeset of a missing node whose value is an expression stops ngspice with a
* syntax error, so element nodes are set only where a plain number serves,
* under both names. ngspice warns about the name that the netlist lacks.
.nodeset v(in)={0.4*vdd} v(xdut.vint)={vdd/2} v(outdc)={0.4*vdd + 0.5*idc/1u}
+ v(xdut.xbias.pgate)={vdd - 1.1} v(xdut.nb_ota)=0.95 v(xdut.nb_diff)=0.95 v(xdut.nb_servo)=0.95
+ v(xdut.vin)=1.25 v(xdut.vmid)=1.45
+ v(xdut.xservo.x)={vdd/2} v(xdut.xservo.u)={vdd/2} v(xdut.xservo.n1)={vdd/2}
+ v(xdut.xservo.xnetwork.t1)={vdd/2} v(xdut.xservo.xnetwork.xra1.g)={vdd/2 - 0.8}
+ v(xdut.xservo.xnetwork.t2)={vdd/2} v(xdut.xservo.xnetwork.xra2.g)={vdd/2 - 0.8}
+ v(xdut.xservo.xnetwork.t3)={vdd/2} v(xdut.xservo.xnetwork.xra3.g)={vdd/2 - 0.8}
+ v(xdut.xservo.xnetwork.t4)={vdd/2} v(xdut.xservo.xnetwork.xra4.g)={vdd/2 - 0.8}
+ v(xdut.xservo.xnetwork.s1)={vdd/2} v(xdut.xservo.xnetwork.a1)={vdd/2}
+ v(xdut.xservo.xnetwork.s2)={vdd/2} v(xdut.xservo.xnetwork.a2)={vdd/2}
+ v(xdut.xservo.xnetwork.s3)={vdd/2} v(xdut.xservo.xnetwork.a3)={vdd/2}
+ v(xdut.xmepr.n1)={0.4*vdd + 0.5*idc/1u*1/16}
+ v(xdut.xmepr.xe1.e)=0 v(xdut.xmepr.xe1_e)=0
+ v(xdut.xmepr.n2)={0.4*vdd + 0.5*idc/1u*2/16}
+ v(xdut.xmepr.xe2.e)=0 v(xdut.xmepr.xe2_e)=0
+ v(xdut.xmepr.n3)={0.4*vdd + 0.5*idc/1u*3/16}
+ v(xdut.xmepr.xe3.e)=0 v(xdut.xmepr.xe3_e)=0
+ v(xdut.xmepr.n4)={0.4*vdd + 0.5*idc/1u*4/16}
+ v(xdut.xmepr.xe4.e)=0 v(xdut.xmepr.xe4_e)=0
+ v(xdut.xmepr.n5)={0.4*vdd + 0.5*idc/1u*5/16}
+ v(xdut.xmepr.xe5.e)=0 v(xdut.xmepr.xe5_e)=0
+ v(xdut.xmepr.n6)={0.4*vdd + 0.5*idc/1u*6/16}
+ v(xdut.xmepr.xe6.e)=0 v(xdut.xmepr.xe6_e)=0
+ v(xdut.xmepr.n7)={0.4*vdd + 0.5*idc/1u*7/16}
+ v(xdut.xmepr.xe7.e)=0 v(xdut.xmepr.xe7_e)=0
+ v(xdut.xmepr.n8)={0.4*vdd + 0.5*idc/1u*8/16}
+ v(xdut.xmepr.xe8.e)=0 v(xdut.xmepr.xe8_e)=0
+ v(xdut.xmepr.n9)={0.4*vdd + 0.5*idc/1u*9/16}
+ v(xdut.xmepr.xe9.e)=0 v(xdut.xmepr.xe9_e)=0
+ v(xdut.xmepr.n10)={0.4*vdd + 0.5*idc/1u*10/16}
+ v(xdut.xmepr.xe10.e)=0 v(xdut.xmepr.xe10_e)=0
+ v(xdut.xmepr.n11)={0.4*vdd + 0.5*idc/1u*11/16}
+ v(xdut.xmepr.xe11.e)=0 v(xdut.xmepr.xe11_e)=0
+ v(xdut.xmepr.n12)={0.4*vdd + 0.5*idc/1u*12/16}
+ v(xdut.xmepr.xe12.e)=0 v(xdut.xmepr.xe12_e)=0
+ v(xdut.xmepr.n13)={0.4*vdd + 0.5*idc/1u*13/16}
+ v(xdut.xmepr.xe13.e)=0 v(xdut.xmepr.xe13_e)=0
+ v(xdut.xmepr.n14)={0.4*vdd + 0.5*idc/1u*14/16}
+ v(xdut.xmepr.xe14.e)=0 v(xdut.xmepr.xe14_e)=0
+ v(xdut.xmepr.n15)={0.4*vdd + 0.5*idc/1u*15/16}
+ v(xdut.xmepr.xe15.e)=0 v(xdut.xmepr.xe15_e)=0
+ v(xdut.xmepr.xe16.e)=0 v(xdut.xmepr.xe16_e)=0

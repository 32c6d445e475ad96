* -----------------------------------------------------------------------------
* nodeset_blocks.inc  Starting point, blocks wired in the deck
* -----------------------------------------------------------------------------
* The operating point is checked after the run, so a wrong guess cannot pass.
* The MEPR nodes are spread along a 0.5 V chord at 1 uA, with each gate 0.8 V
* below its element's upper node, and each deck sets its own servo nodes. Without
* them ngspice found no operating point at the slow corner with 1 uA.
.nodeset v(in)={0.4*vdd} v(vint)={vdd/2} v(outdc)={0.4*vdd + 0.5*idc/1u}
+ v(xmepr.n1)={0.4*vdd + 0.5*idc/1u*1/16} v(xmepr.xe1.g)={0.4*vdd + 0.5*idc/1u*1/16 - 0.8}
+ v(xmepr.xe1.d)={0.4*vdd + 0.5*idc/1u*1/16} v(xmepr.xe1.e)=0
+ v(xmepr.n2)={0.4*vdd + 0.5*idc/1u*2/16} v(xmepr.xe2.g)={0.4*vdd + 0.5*idc/1u*2/16 - 0.8}
+ v(xmepr.xe2.d)={0.4*vdd + 0.5*idc/1u*2/16} v(xmepr.xe2.e)=0
+ v(xmepr.n3)={0.4*vdd + 0.5*idc/1u*3/16} v(xmepr.xe3.g)={0.4*vdd + 0.5*idc/1u*3/16 - 0.8}
+ v(xmepr.xe3.d)={0.4*vdd + 0.5*idc/1u*3/16} v(xmepr.xe3.e)=0
+ v(xmepr.n4)={0.4*vdd + 0.5*idc/1u*4/16} v(xmepr.xe4.g)={0.4*vdd + 0.5*idc/1u*4/16 - 0.8}
+ v(xmepr.xe4.d)={0.4*vdd + 0.5*idc/1u*4/16} v(xmepr.xe4.e)=0
+ v(xmepr.n5)={0.4*vdd + 0.5*idc/1u*5/16} v(xmepr.xe5.g)={0.4*vdd + 0.5*idc/1u*5/16 - 0.8}
+ v(xmepr.xe5.d)={0.4*vdd + 0.5*idc/1u*5/16} v(xmepr.xe5.e)=0
+ v(xmepr.n6)={0.4*vdd + 0.5*idc/1u*6/16} v(xmepr.xe6.g)={0.4*vdd + 0.5*idc/1u*6/16 - 0.8}
+ v(xmepr.xe6.d)={0.4*vdd + 0.5*idc/1u*6/16} v(xmepr.xe6.e)=0
+ v(xmepr.n7)={0.4*vdd + 0.5*idc/1u*7/16} v(xmepr.xe7.g)={0.4*vdd + 0.5*idc/1u*7/16 - 0.8}
+ v(xmepr.xe7.d)={0.4*vdd + 0.5*idc/1u*7/16} v(xmepr.xe7.e)=0
+ v(xmepr.n8)={0.4*vdd + 0.5*idc/1u*8/16} v(xmepr.xe8.g)={0.4*vdd + 0.5*idc/1u*8/16 - 0.8}
+ v(xmepr.xe8.d)={0.4*vdd + 0.5*idc/1u*8/16} v(xmepr.xe8.e)=0
+ v(xmepr.n9)={0.4*vdd + 0.5*idc/1u*9/16} v(xmepr.xe9.g)={0.4*vdd + 0.5*idc/1u*9/16 - 0.8}
+ v(xmepr.xe9.d)={0.4*vdd + 0.5*idc/1u*9/16} v(xmepr.xe9.e)=0
+ v(xmepr.n10)={0.4*vdd + 0.5*idc/1u*10/16} v(xmepr.xe10.g)={0.4*vdd + 0.5*idc/1u*10/16 - 0.8}
+ v(xmepr.xe10.d)={0.4*vdd + 0.5*idc/1u*10/16} v(xmepr.xe10.e)=0
+ v(xmepr.n11)={0.4*vdd + 0.5*idc/1u*11/16} v(xmepr.xe11.g)={0.4*vdd + 0.5*idc/1u*11/16 - 0.8}
+ v(xmepr.xe11.d)={0.4*vdd + 0.5*idc/1u*11/16} v(xmepr.xe11.e)=0
+ v(xmepr.n12)={0.4*vdd + 0.5*idc/1u*12/16} v(xmepr.xe12.g)={0.4*vdd + 0.5*idc/1u*12/16 - 0.8}
+ v(xmepr.xe12.d)={0.4*vdd + 0.5*idc/1u*12/16} v(xmepr.xe12.e)=0
+ v(xmepr.n13)={0.4*vdd + 0.5*idc/1u*13/16} v(xmepr.xe13.g)={0.4*vdd + 0.5*idc/1u*13/16 - 0.8}
+ v(xmepr.xe13.d)={0.4*vdd + 0.5*idc/1u*13/16} v(xmepr.xe13.e)=0
+ v(xmepr.n14)={0.4*vdd + 0.5*idc/1u*14/16} v(xmepr.xe14.g)={0.4*vdd + 0.5*idc/1u*14/16 - 0.8}
+ v(xmepr.xe14.d)={0.4*vdd + 0.5*idc/1u*14/16} v(xmepr.xe14.e)=0
+ v(xmepr.n15)={0.4*vdd + 0.5*idc/1u*15/16} v(xmepr.xe15.g)={0.4*vdd + 0.5*idc/1u*15/16 - 0.8}
+ v(xmepr.xe15.d)={0.4*vdd + 0.5*idc/1u*15/16} v(xmepr.xe15.e)=0
+ v(xmepr.xe16.g)={0.4*vdd + 0.5*idc/1u*16/16 - 0.8}
+ v(xmepr.xe16.d)={0.4*vdd + 0.5*idc/1u*16/16} v(xmepr.xe16.e)=0

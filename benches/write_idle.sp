* idle state of the write bench at the clock low, for the operating point
* Logic nodes are at their levels. The bias and timing bitline nodes are fractions of VDD read at ss, 1.08 V.
* The bitcells, the input flops and the delay lines are set by .ic in the bench.

* bench nets
.nodeset v(clk_host)=0 v(en_host)={vdd} v(we_host)={vdd} v(one_host)={vdd} v(zero_host)=0 v(clk)=0 v(en)={vdd}
.nodeset v(we)={vdd} v(d1)={vdd} v(d0)=0 v(vbn)={0.44*vdd} v(preb)=0 v(vwl)={vdd} v(off)=0 v(win)=0 v(ena)=0
.nodeset v(foot)={vdd} v(smp)={vdd} v(stb)=0 v(wen)=0 v(wpl)=0 v(ngnd)={vdd} v(bst)={vdd} v(enab)={vdd} v(rwl6)=0
.nodeset v(wwl6)=0 v(rwl7)=0 v(wwl7)=0 v(rbl1)={vdd} v(rvss1)=0 v(rbl0)={vdd} v(rvss0)=0

* host drivers
.nodeset v(xdclk.a)=0 v(xdclk.b)={vdd} v(xden.a)={vdd} v(xden.b)=0 v(xdwe.a)={vdd} v(xdwe.b)=0 v(xdone.a)={vdd}
.nodeset v(xdone.b)=0 v(xdzero.a)=0 v(xdzero.b)={vdd}

* ctrl nets
.nodeset v(xctrl.ckn)={vdd} v(xctrl.ck)=0 v(xctrl.enqb)={vdd} v(xctrl.wn)={vdd} v(xctrl.w)=0 v(xctrl.t03)=0
.nodeset v(xctrl.t05)=0 v(xctrl.t15)=0 v(xctrl.t20)=0 v(xctrl.t17)=0 v(xctrl.t17b)={vdd} v(xctrl.t20b)={vdd}
.nodeset v(xctrl.t21)=0 v(xctrl.t30)=0 v(xctrl.t33)=0 v(xctrl.t38)=0 v(xctrl.t30b)={vdd} v(xctrl.t33b)={vdd}
.nodeset v(xctrl.t38b)={vdd} v(xctrl.prex)={vdd} v(xctrl.prenb)={vdd} v(xctrl.prei)=0 v(xctrl.tbl)={vdd}
.nodeset v(xctrl.tbrwl)=0 v(xctrl.tbwwl)=0 v(xctrl.tbm1)=0 v(xctrl.tbvss)=0 v(xctrl.tbm2)=0 v(xctrl.tbm3)=0
.nodeset v(xctrl.tbm4)=0 v(xctrl.tbm5)=0 v(xctrl.tbm6)=0 v(xctrl.tbm7)=0 v(xctrl.tbm8)=0 v(xctrl.tbm9)=0
.nodeset v(xctrl.tbm10)=0 v(xctrl.tbm11)=0 v(xctrl.tbm12)=0 v(xctrl.tbfoot)=0 v(xctrl.trip)=0 v(xctrl.tripd)=0
.nodeset v(xctrl.winn)={vdd} v(xctrl.tripb)={vdd} v(xctrl.wini)=0 v(xctrl.smpx)={vdd} v(xctrl.smpn)={vdd}
.nodeset v(xctrl.stbn)={vdd} v(xctrl.stbi)=0 v(xctrl.wenn)={vdd} v(xctrl.weni)=0 v(xctrl.wpln)={vdd} v(xctrl.wpli)=0
.nodeset v(xctrl.ngndi)={vdd} v(xctrl.ngndm)=0 v(xctrl.offb)={vdd} v(xctrl.ngndd)={vdd} v(xctrl.offi)=0
.nodeset v(xctrl.footd)={vdd}

* ctrl gate internals
.nodeset v(xctrl.xfen.ckb)={vdd} v(xctrl.xfen.cki)=0 v(xctrl.xfen.m1)={vdd} v(xctrl.xfen.m2)=0
.nodeset v(xctrl.xfen.m3)={vdd} v(xctrl.xfen.s3)={vdd} v(xctrl.xfwe.ckb)={vdd} v(xctrl.xfwe.cki)=0
.nodeset v(xctrl.xfwe.m1)={vdd} v(xctrl.xfwe.m2)=0 v(xctrl.xfwe.m3)={vdd} v(xctrl.xfwe.s3)={vdd} v(xctrl.xwn.x)=0
.nodeset v(xctrl.xd03.a)={vdd} v(xctrl.xd05.a)={vdd} v(xctrl.xd15.a)={vdd} v(xctrl.xd20.a)={vdd}
.nodeset v(xctrl.xd17.a)={vdd} v(xctrl.xd17.n)={vdd} v(xctrl.xd21.a)={vdd} v(xctrl.xd30.a)={vdd}
.nodeset v(xctrl.xd33.a)={vdd} v(xctrl.xd38.a)={vdd} v(xctrl.xpra.x)=0 v(xctrl.xprc.x)=0 v(xctrl.xpro.m)={vdd}
.nodeset v(xctrl.xtrd.a)={vdd} v(xctrl.xwna.x1)=0 v(xctrl.xwna.x2)=0 v(xctrl.xwno.m)={vdd} v(xctrl.xsma.x1)=0
.nodeset v(xctrl.xsma.x2)=0 v(xctrl.xsmb.x)=0 v(xctrl.xsmo.m)=0 v(xctrl.xsta.x)=0 v(xctrl.xsto.m)={vdd}
.nodeset v(xctrl.xwea.x1)=0 v(xctrl.xwea.x2)=0 v(xctrl.xweo.m)={vdd} v(xctrl.xwpa.x1)=0 v(xctrl.xwpa.x2)=0
.nodeset v(xctrl.xwpo.m)={vdd} v(xctrl.xnga.x1)=0 v(xctrl.xnga.x2)=0 v(xctrl.xngb.x)=0 v(xctrl.xbsd.a)=0
.nodeset v(xctrl.xbso.m)=0 v(xctrl.xeno.m)={vdd} v(xctrl.xenbo.m)=0 v(xctrl.xofa.x)={0.11*vdd} v(xctrl.xofo.m)={vdd}

* timing bitline load
.nodeset v(xctrl.xtbload.idle1)=0 v(xctrl.xtbload.idle2)=0 v(xctrl.xtbload.idle3)=0 v(xctrl.xtbload.idle4)=0
.nodeset v(xctrl.xtbload.idle5)=0 v(xctrl.xtbload.idle6)=0 v(xctrl.xtbload.idle7)=0 v(xctrl.xtbload.idle8)=0
.nodeset v(xctrl.xtbload.xmux.s0b)={vdd} v(xctrl.xtbload.xmux.s1b)={vdd} v(xctrl.xtbload.xmux.s2b)={vdd}
.nodeset v(xctrl.xtbload.xmux.selb0)=0 v(xctrl.xtbload.xmux.stack0a)=0 v(xctrl.xtbload.xmux.stack0b)=0
.nodeset v(xctrl.xtbload.xmux.sel0)={vdd} v(xctrl.xtbload.conv)={vdd} v(xctrl.xtbload.xmux.selb1)={vdd}
.nodeset v(xctrl.xtbload.xmux.stack1a)=0 v(xctrl.xtbload.xmux.stack1b)=0 v(xctrl.xtbload.xmux.sel1)=0
.nodeset v(xctrl.xtbload.xmux.selb2)={vdd} v(xctrl.xtbload.xmux.stack2a)={0.75*vdd} v(xctrl.xtbload.xmux.stack2b)=0
.nodeset v(xctrl.xtbload.xmux.sel2)=0 v(xctrl.xtbload.xmux.selb3)={vdd} v(xctrl.xtbload.xmux.stack3a)=0
.nodeset v(xctrl.xtbload.xmux.stack3b)=0 v(xctrl.xtbload.xmux.sel3)=0 v(xctrl.xtbload.xmux.selb4)={vdd}
.nodeset v(xctrl.xtbload.xmux.stack4a)={0.74*vdd} v(xctrl.xtbload.xmux.stack4b)={0.73*vdd}
.nodeset v(xctrl.xtbload.xmux.sel4)=0 v(xctrl.xtbload.xmux.selb5)={vdd} v(xctrl.xtbload.xmux.stack5a)={0.17*vdd}
.nodeset v(xctrl.xtbload.xmux.stack5b)={0.17*vdd} v(xctrl.xtbload.xmux.sel5)=0 v(xctrl.xtbload.xmux.selb6)={vdd}
.nodeset v(xctrl.xtbload.xmux.stack6a)={0.75*vdd} v(xctrl.xtbload.xmux.stack6b)=0 v(xctrl.xtbload.xmux.sel6)=0
.nodeset v(xctrl.xtbload.xmux.selb7)={vdd} v(xctrl.xtbload.xmux.stack7a)=0 v(xctrl.xtbload.xmux.stack7b)=0
.nodeset v(xctrl.xtbload.xmux.sel7)=0 v(xctrl.xtbload.on)={vdd} v(xctrl.xtbload.n1)={vdd}
.nodeset v(xctrl.xtbload.copy1)={0.94*vdd} v(xctrl.xtbload.xp1.tail)={0.60*vdd} v(xctrl.xtbload.p1)={0.86*vdd}
.nodeset v(xctrl.xtbload.xp1.tails)=0 v(xctrl.xtbload.n2)={vdd} v(xctrl.xtbload.copy2)={0.88*vdd}
.nodeset v(xctrl.xtbload.xp2.tail)={0.60*vdd} v(xctrl.xtbload.p2)={0.85*vdd} v(xctrl.xtbload.xp2.tails)=0
.nodeset v(xctrl.xtbload.n3)={vdd} v(xctrl.xtbload.copy3)={0.82*vdd} v(xctrl.xtbload.xp3.tail)={0.60*vdd}
.nodeset v(xctrl.xtbload.p3)={0.84*vdd} v(xctrl.xtbload.xp3.tails)=0 v(xctrl.xtbload.n4)={vdd}
.nodeset v(xctrl.xtbload.copy4)={0.76*vdd} v(xctrl.xtbload.xp4.tail)={0.60*vdd} v(xctrl.xtbload.p4)={0.84*vdd}
.nodeset v(xctrl.xtbload.xp4.tails)=0 v(xctrl.xtbload.n5)={vdd} v(xctrl.xtbload.copy5)={0.70*vdd}
.nodeset v(xctrl.xtbload.xp5.tail)={0.60*vdd} v(xctrl.xtbload.p5)={0.84*vdd} v(xctrl.xtbload.xp5.tails)=0
.nodeset v(xctrl.xtbload.n6)={vdd} v(xctrl.xtbload.copy6)={0.64*vdd} v(xctrl.xtbload.xp6.tail)={0.60*vdd}
.nodeset v(xctrl.xtbload.p6)={0.84*vdd} v(xctrl.xtbload.xp6.tails)=0 v(xctrl.xtbload.n7)={vdd}
.nodeset v(xctrl.xtbload.copy7)={0.58*vdd} v(xctrl.xtbload.xp7.tail)={0.60*vdd} v(xctrl.xtbload.p7)={0.84*vdd}
.nodeset v(xctrl.xtbload.xp7.tails)=0 v(xctrl.xtbload.tailc)=0

* timing wordline driver
.nodeset v(xctrl.xtbwl.rwlb)={vdd} v(xctrl.xtbwl.rstack)={0.79*vdd} v(xctrl.xtbwl.wwlb)={vdd}
.nodeset v(xctrl.xtbwl.wstack)=0

* row drivers
.nodeset v(xdriver6.rwlb)={vdd} v(xdriver6.rstack)=0 v(xdriver6.wwlb)={vdd} v(xdriver6.wstack)=0
.nodeset v(xdriver7.rwlb)={vdd} v(xdriver7.rstack)=0 v(xdriver7.wwlb)={vdd} v(xdriver7.wstack)={0.78*vdd}

* column written to 1
.nodeset v(xcolumn1.xwrite.bstb)=0 v(xcolumn1.wbl)={vdd} v(xcolumn1.wblb)={vdd} v(xcolumn1.xwrite.set)=0
.nodeset v(xcolumn1.xwrite.setb)={vdd} v(xcolumn1.fmid)=0 v(xcolumn1.xwrite.boost)={vdd} v(xcolumn1.xwrite.seta)=0
.nodeset v(xcolumn1.xwrite.neg)=0 v(xcolumn1.xwrite.clear)=0 v(xcolumn1.xwrite.clra)=0 v(xcolumn1.xwrite.db)=0
.nodeset v(xcolumn1.xwrite.clrb)={vdd}

* column written to 0
.nodeset v(xcolumn0.xwrite.bstb)=0 v(xcolumn0.wbl)={vdd} v(xcolumn0.wblb)={vdd} v(xcolumn0.xwrite.set)=0
.nodeset v(xcolumn0.xwrite.setb)={vdd} v(xcolumn0.fmid)=0 v(xcolumn0.xwrite.boost)={vdd} v(xcolumn0.xwrite.seta)=0
.nodeset v(xcolumn0.xwrite.neg)=0 v(xcolumn0.xwrite.clear)=0 v(xcolumn0.xwrite.clra)=0 v(xcolumn0.xwrite.db)={vdd}
.nodeset v(xcolumn0.xwrite.clrb)={vdd}

nivora::mh::candidate svt_loop {
    about   {Our dfxtp_1 with pfet_01v8 in the master keeper and its forward inverter, on the same plan.}
    sites   16
    columns {
        d_riser 0.24  d 0.36  tg1 0.58  m 0.97  mkc 1.36  mkd 1.80  rail1 2.02  i4 2.24
        mb 2.63  tg2 3.02  s 3.41  skc 3.80  skd 4.24  rail2 4.46  sb_riser 4.90  sb 5.02
        i5 5.24  rail3 5.46  i6 5.68  q 5.90  q_riser 6.00
        ckd_riser 6.34  ckd 6.46  i2 6.68  rail4 6.90  i1 7.12  ckb 7.34  ckb_riser 7.46
    }
    devices {
        {MN1  nfet     0.42 0.15 1 {ckb CLK VGND VNB} {i1 n}}
        {MN2  nfet     0.42 0.15 1 {ckd ckb VGND VNB} {i2 n}}
        {MN3  nfet     0.36 0.15 1 {m ckb D VNB}      {tg1 n}}
        {MN4  nfet     0.36 0.15 1 {m ckd mkn VNB}    {mkc n}}
        {MN5  nfet     0.36 0.15 1 {mkn mb VGND VNB}  {mkd n}}
        {MN6  nfet     0.36 0.15 1 {mb m VGND VNB}    {i4 n}}
        {MN7  nfet     0.42 0.15 1 {s ckd mb VNB}     {tg2 n}}
        {MN8  nfet     0.36 0.15 1 {s ckb skn VNB}    {skc n}}
        {MN9  nfet     0.36 0.15 1 {skn sb VGND VNB}  {skd n}}
        {MN10 nfet     0.65 0.15 1 {sb s VGND VNB}    {i5 n}}
        {MN11 nfet     0.65 0.15 1 {Q s VGND VNB}     {i6 n}}
        {MP1  pfet_hvt 0.64 0.15 1 {ckb CLK VPWR VPB} {i1 p}}
        {MP2  pfet_hvt 0.64 0.15 1 {ckd ckb VPWR VPB} {i2 p}}
        {MP3  pfet_hvt 0.42 0.15 1 {m ckd D VPB}      {tg1 p}}
        {MP4  pfet     0.42 0.15 1 {m ckb mkp VPB}    {mkc p}}
        {MP5  pfet     0.42 0.15 1 {mkp mb VPWR VPB}  {mkd p}}
        {MP6  pfet     0.42 0.15 1 {mb m VPWR VPB}    {i4 p}}
        {MP7  pfet_hvt 0.42 0.15 1 {s ckb mb VPB}     {tg2 p}}
        {MP8  pfet_hvt 0.42 0.15 1 {s ckd skp VPB}    {skc p}}
        {MP9  pfet_hvt 0.42 0.15 1 {skp sb VPWR VPB}  {skd p}}
        {MP10 pfet_hvt 0.90 0.15 1 {sb s VPWR VPB}    {i5 p}}
        {MP11 pfet_hvt 0.90 0.15 1 {Q s VPWR VPB}     {i6 p}}
    }
    runs    {ckb 6.39}
}

nivora::mh::candidate tg_loop {
    about   {Two pfet_01v8 inverters closed by a transmission gate while CLK is high, mb buffered into a transmission-gate slave with a long keeper.}
    sites   16
    columns {
        d 0.36  tg1 0.58  m 0.80  tgl 1.02  mf 1.24  i4 1.46  rail1 1.68  i3 1.90  mb 2.12
        q 2.68  iq 2.90  rail2 3.12  ik 3.765  s 4.35  tg2 4.63  b 4.85  i5 5.07  rail3 5.29  i6 5.51  sb 5.73
        ckb 6.29  i1 6.51  rail4 6.73  i2 6.95  ckd 7.17
    }
    devices {
        {MN1  nfet     0.42 0.15 1 {ckb CLK VGND VNB}  {i1 n}}
        {MN2  nfet     0.42 0.15 1 {ckd ckb VGND VNB}  {i2 n}}
        {MN3  nfet     0.42 0.15 1 {m ckb D VNB}       {tg1 n}}
        {MN4  nfet     0.52 0.15 1 {m ckd mf VNB}      {tgl n}}
        {MN5  nfet     0.65 0.15 1 {mf mb VGND VNB}    {i4 n}}
        {MN6  nfet     0.65 0.15 1 {mb m VGND VNB}     {i3 n}}
        {MN7  nfet     0.36 0.15 1 {b mb VGND VNB}     {i5 n}}
        {MN8  nfet     0.42 0.15 1 {s ckd b VNB}       {tg2 n}}
        {MN9  nfet     0.52 0.15 1 {sb s VGND VNB}     {i6 n}}
        {MN10 nfet     0.42 1.00 1 {s sb VGND VNB}     {ik n}}
        {MN11 nfet     0.65 0.15 1 {Q sb VGND VNB}     {iq n}}
        {MP1  pfet_hvt 0.64 0.15 1 {ckb CLK VPWR VPB}  {i1 p}}
        {MP2  pfet_hvt 0.64 0.15 1 {ckd ckb VPWR VPB}  {i2 p}}
        {MP3  pfet_hvt 0.42 0.15 1 {m ckd D VPB}       {tg1 p}}
        {MP4  pfet     0.52 0.15 1 {m ckb mf VPB}      {tgl p}}
        {MP5  pfet     0.84 0.15 1 {mf mb VPWR VPB}    {i4 p}}
        {MP6  pfet     0.84 0.15 1 {mb m VPWR VPB}     {i3 p}}
        {MP7  pfet     0.52 0.15 1 {b mb VPWR VPB}     {i5 p}}
        {MP8  pfet     0.42 0.15 1 {s ckb b VPB}       {tg2 p}}
        {MP9  pfet_hvt 0.42 0.15 1 {sb s VPWR VPB}     {i6 p}}
        {MP10 pfet_hvt 0.42 1.00 1 {s sb VPWR VPB}     {ik p}}
        {MP11 pfet_hvt 0.90 0.15 1 {Q sb VPWR VPB}     {iq p}}
    }
    runs    {}
}

nivora::mh::candidate nfet_write {
    about   {Two pfet_01v8 inverters never opened, written through a ckb and data nfet stack on each side, with a slave set by CLK-footed nfet stacks on m and mb.}
    sites   19
    columns {
        ckb 0.36  i1 0.58  rail1 0.80  i0 1.02  db 1.24
        sb1 1.80  fsb 2.02  nm 2.46  rail2 2.68  wdb 2.90  waa 3.34  i4 4.12  rail3 4.34  i3 4.56
        wab 5.34  wd 5.78  rail4 6.00  nmb 6.22  fs 6.66  s1 6.88  i8 7.10  rail5 7.32  i7 7.54  sb2 7.76
        rail6 8.32  iq 8.54  q 8.76
    }
    devices {
        {MN1  nfet     0.42 0.15 1 {ckb CLK VGND VNB}  {i1 n}}
        {MN2  nfet     0.42 0.15 1 {db D VGND VNB}     {i0 n}}
        {MN3  nfet     0.42 0.15 1 {sb CLK y2 VNB}     {fsb n}}
        {MN4  nfet     0.42 0.15 1 {y2 m VGND VNB}     {nm n}}
        {MN5  nfet     0.65 0.15 1 {wa db VGND VNB}    {wdb n}}
        {MN6  nfet     0.65 0.15 1 {m ckb wa VNB}      {waa n}}
        {MN7  nfet     0.65 0.15 1 {m mb VGND VNB}     {i4 n}}
        {MN8  nfet     0.65 0.15 1 {mb m VGND VNB}     {i3 n}}
        {MN9  nfet     0.65 0.15 1 {mb ckb wb VNB}     {wab n}}
        {MN10 nfet     0.65 0.15 1 {wb D VGND VNB}     {wd n}}
        {MN11 nfet     0.42 0.15 1 {y1 mb VGND VNB}    {nmb n}}
        {MN12 nfet     0.42 0.15 1 {s CLK y1 VNB}      {fs n}}
        {MN13 nfet     0.36 0.15 1 {s sb VGND VNB}     {i8 n}}
        {MN14 nfet     0.36 0.15 1 {sb s VGND VNB}     {i7 n}}
        {MN15 nfet     0.65 0.15 1 {Q sb VGND VNB}     {iq n}}
        {MP1  pfet     0.64 0.15 1 {ckb CLK VPWR VPB}  {i1 p}}
        {MP2  pfet_hvt 0.42 0.15 1 {db D VPWR VPB}     {i0 p}}
        {MP3  pfet     0.84 0.15 1 {m mb VPWR VPB}     {i4 p}}
        {MP4  pfet     0.84 0.15 1 {mb m VPWR VPB}     {i3 p}}
        {MP5  pfet_hvt 0.42 0.15 1 {s sb VPWR VPB}     {i8 p}}
        {MP6  pfet_hvt 0.42 0.15 1 {sb s VPWR VPB}     {i7 p}}
        {MP7  pfet_hvt 0.90 0.15 1 {Q sb VPWR VPB}     {iq p}}
    }
    runs    {}
}

nivora::mh::candidate keeper_footed {
    about   {A pfet_01v8 inverter m to mb held by a clocked pfet_01v8 inverter with its clock devices at the rails, and a slave set by CLK-footed nfet stacks on m and mb.}
    sites   18
    columns {
        ckb 0.36  i1 0.58  rail1 0.80
        s1 1.36  fs 1.58  nmb 2.02  rail2 2.24  kc 2.46  kd 2.90  m1 3.29  tg 3.68  d 3.90
        rail3 4.46  i3 4.68  mb1 4.90
        rail4 5.46  nm 5.68  fsb 6.12  sb1 6.34  i7 6.56  rail5 6.78  i8 7.00  s2 7.22  rail6 7.56  iq 7.78  q 8.00
    }
    devices {
        {MN1  nfet     0.42 0.15 1 {ckb CLK VGND VNB}  {i1 n}}
        {MN2  nfet     0.42 0.15 1 {s CLK y1 VNB}      {fs n}}
        {MN3  nfet     0.42 0.15 1 {y1 mb VGND VNB}    {nmb n}}
        {MN4  nfet     1.00 0.15 1 {kn CLK VGND VNB}   {kc n}}
        {MN5  nfet     0.84 0.15 1 {m mb kn VNB}       {kd n}}
        {MN6  nfet     0.42 0.15 1 {m ckb D VNB}       {tg n}}
        {MN7  nfet     0.84 0.15 1 {mb m VGND VNB}     {i3 n}}
        {MN8  nfet     0.42 0.15 1 {y2 m VGND VNB}     {nm n}}
        {MN9  nfet     0.42 0.15 1 {sb CLK y2 VNB}     {fsb n}}
        {MN10 nfet     0.36 0.15 1 {sb s VGND VNB}     {i7 n}}
        {MN11 nfet     0.36 0.15 1 {s sb VGND VNB}     {i8 n}}
        {MN12 nfet     0.65 0.15 1 {Q sb VGND VNB}     {iq n}}
        {MP1  pfet     0.64 0.15 1 {ckb CLK VPWR VPB}  {i1 p}}
        {MP2  pfet     1.26 0.15 1 {kp ckb VPWR VPB}   {kc p}}
        {MP3  pfet     1.00 0.15 1 {m mb kp VPB}       {kd p}}
        {MP4  pfet_hvt 0.42 0.15 1 {m CLK D VPB}       {tg p}}
        {MP5  pfet     1.00 0.15 1 {mb m VPWR VPB}     {i3 p}}
        {MP6  pfet_hvt 0.42 0.15 1 {sb s VPWR VPB}     {i7 p}}
        {MP7  pfet_hvt 0.42 0.15 1 {s sb VPWR VPB}     {i8 p}}
        {MP8  pfet_hvt 0.90 0.15 1 {Q sb VPWR VPB}     {iq p}}
    }
    runs    {}
}

nivora::mh::candidate keeper_c2mos {
    about   {A pfet_01v8 inverter m to mb held by a clocked pfet_01v8 inverter with its clock devices at the rails, and a clocked-inverter slave that sees only two gates on m.}
    sites   17
    columns {
        ckb 0.36  i1 0.58  rail1 0.80  kc 1.02  kd 1.46  m1 1.85  tg 2.24  d 2.46
        rail2 3.02  i3 3.24  mb1 3.46
        rail3 4.02  sm 4.24  sc 4.68  s1 5.07  kc2 5.46  kd2 5.90  rail4 6.12  i5 6.34  sb1 6.56
        rail5 7.12  iq 7.34  q 7.56
    }
    devices {
        {MN1  nfet     0.42 0.15 1 {ckb CLK VGND VNB}  {i1 n}}
        {MN2  nfet     0.84 0.15 1 {kn CLK VGND VNB}   {kc n}}
        {MN3  nfet     0.84 0.15 1 {m mb kn VNB}       {kd n}}
        {MN4  nfet     0.36 0.15 1 {m ckb D VNB}       {tg n}}
        {MN5  nfet     0.84 0.15 1 {mb m VGND VNB}     {i3 n}}
        {MN6  nfet     0.36 0.15 1 {y1 m VGND VNB}     {sm n}}
        {MN7  nfet     0.36 0.15 1 {s CLK y1 VNB}      {sc n}}
        {MN8  nfet     0.36 0.15 1 {s ckb y2 VNB}      {kc2 n}}
        {MN9  nfet     0.36 0.15 1 {y2 sb VGND VNB}    {kd2 n}}
        {MN10 nfet     0.36 0.15 1 {sb s VGND VNB}     {i5 n}}
        {MN11 nfet     0.65 0.15 1 {Q s VGND VNB}      {iq n}}
        {MP1  pfet     0.42 0.15 1 {ckb CLK VPWR VPB}  {i1 p}}
        {MP2  pfet     1.00 0.15 1 {kp ckb VPWR VPB}   {kc p}}
        {MP3  pfet     1.00 0.15 1 {m mb kp VPB}       {kd p}}
        {MP4  pfet_hvt 0.42 0.15 1 {m CLK D VPB}       {tg p}}
        {MP5  pfet     1.00 0.15 1 {mb m VPWR VPB}     {i3 p}}
        {MP6  pfet_hvt 0.42 0.15 1 {z1 m VPWR VPB}     {sm p}}
        {MP7  pfet_hvt 0.42 0.15 1 {s ckb z1 VPB}      {sc p}}
        {MP8  pfet_hvt 0.42 0.15 1 {s CLK z2 VPB}      {kc2 p}}
        {MP9  pfet_hvt 0.42 0.15 1 {z2 sb VPWR VPB}    {kd2 p}}
        {MP10 pfet_hvt 0.42 0.15 1 {sb s VPWR VPB}     {i5 p}}
        {MP11 pfet_hvt 0.90 0.15 1 {Q s VPWR VPB}      {iq p}}
    }
    runs    {}
}

nivora::mh::candidate tiny {
    about   {A small case for the writer: not a flip-flop.}
    sites   6
    columns {d 0.28 c1 0.50 m 0.89 c2 1.28 rail 1.50 c3 1.72 q 1.94}
    devices {
        {MN1 nfet     0.42 0.15 1 {m CLK D VNB}      {c1 n}}
        {MN2 nfet     0.36 0.15 1 {mb m VGND VNB}    {c2 n}}
        {MN3 nfet     0.42 0.15 1 {Q mb VGND VNB}    {c3 n}}
        {MP1 pfet_hvt 0.42 0.15 1 {mb m VPWR VPB}    {c2 p}}
        {MP2 pfet     0.42 0.15 1 {Q mb VPWR VPB}    {c3 p}}
    }
    runs    {m 1.5}
}

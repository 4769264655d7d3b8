nivora::recipe fill_1 {
    sites 1
    class {CORE SPACER}
    ports {
        VPWR {inout power}
        VGND {inout ground}
        VPB  {inout power}
        VNB  {inout ground}
    }
    function {}
    devices {}
    wiring {}
    pwell {{0.0 0.0 0.48 1.42}}
    pins {
        VPWR {metal1 rail}
        VGND {metal1 rail}
        VPB  {nwell 0.09 2.96 0.39 3.10}
        VNB  {pwell 0.09 0.27 0.39 0.40}
    }
}

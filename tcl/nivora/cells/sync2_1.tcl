nivora::recipe sync2_1 [nivora::layout::flipflop::recipe 2 {output Q clock CLK next_state D stages 2 observe q1}]

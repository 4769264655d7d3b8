nivora::recipe dfxtp_1 [nivora::layout::flipflop::recipe 1 {output Q clock CLK next_state D}]

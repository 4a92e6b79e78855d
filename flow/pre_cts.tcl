# Clock tree root

set_cts_config -root_buf sg13g2_buf_2

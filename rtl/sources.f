rtl/dqlink_pkg.sv
rtl/dq_tx.sv
rtl/dq_rx.sv
rtl/zq_seq.sv
rtl/dq_train.sv
rtl/dq_byte.sv

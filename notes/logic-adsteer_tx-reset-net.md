# adsteer_tx: the synchronised reset was both a reset and flop data

- Seen: `verilator --lint-only -Wall` on the first cut of `rtl/adsteer_tx.sv`
  stopped with SYNCASYNCNET on `rst_word_n`: the word domain used it as the
  asynchronous reset of its flops, and the load-domain reset register took it as
  data.
- Cause: one net served as a reset and as the D input of the register that brings
  the reset into the `clk_load` domain.
- Fix: a twin flop `rst_copy_q` beside the synchroniser's second stage (same D,
  same reset) feeds the load-domain register `rst_load_q`; `rst_word_q[1]` is a
  reset only. Lint is clean and `rst_n` still reaches word-domain flops only.

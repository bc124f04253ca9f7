instance:
  - name: jv_pc_nfet
    pcell: fet
    model: sky130_fd_pr__nfet_01v8
    w: 0.42
    l: 0.15
    nf: 1

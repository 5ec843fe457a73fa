* rdac_pair outputs, dbn sees more of the gate lines
.subckt rdac_pair dap dan dbp dbn a_s0 a_x0_b b_s0 b_x0_b vdda vss xap0_0_c1 xbp0_0_c1
C0 dap a_s0 6f
C1 dap a_x0_b 4.0e-15
C2 dan a_s0 10fF
C3 dbp b_s0 7f
C4 dbp b_x0_b 3f
C5 dbn b_x0_b 14f
C6 dap vss 20f
C7 dan vss 20f
C8 vss dbp 20f
C9 dbn vss 16f
C10 dap vdda 5f
C11 dan vdda 5f
C12 dbp vdda 5f
C13 dbn vdda 5.02f
C14 dap dan 3f
C15 dbp dbn 3f
C16 dap dbp 0.5f
C17 dap dbn 0.5f
C18 dan dbp 0.5f
C19 dan dbn 0.5f
C20 dap xap0_0_c1 2f
C21 dan xap0_0_c1 2f
C22 dbp xbp0_0_c1 2f
C23 dbn xbp0_0_c1 2f
.ends

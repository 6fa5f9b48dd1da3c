* delay_core wiring with known capacitance, written by tests/cases/make_cases.py
.subckt delay_core INP INN BUSP BUSN WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 EQ VSS
X0 xc0_capp VSS sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
C1 BUSP VSS 20f
C2 BUSN VSS 21e-15
C3 BUSP BUSN 2f
C4 BUSP RD3 0.5f
C5 INP VSS 18f
C6 INN VSS 18.5f
C7 INN INP 1f
C10 xc0_capp VSS 30.0f
C11 xc0_capn VSS 29.5f
C12 xc1_capp VSS 30.0f
C13 xc1_capn VSS 29.5f
C14 xc2_capp VSS 30.0f
C15 xc2_capn VSS 29.5f
C16 xc3_capp VSS 30.0f
C17 xc3_capn VSS 29.5f
C18 xc4_capp VSS 30.0f
C19 xc4_capn VSS 29.5f
C20 xc5_capp VSS 30.0f
C21 xc5_capn VSS 27.0f
C22 xc6_capp VSS 30.0f
C23 xc6_capn VSS 29.5f
C24 xc7_capp VSS 30.0f
C25 xc7_capn VSS 29.5f
C26 xc2_capn xc3_capp 0.5f
.ends delay_core

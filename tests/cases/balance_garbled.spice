* A made-up extraction in the form that signoff extract writes, for tests/test_balance.py
.subckt pair p n s sb l lb q vdda vssa
X0 xa_fa xa_gp xa_t1 vssa sg13_lv_nmos ad=0.9p pd=6.3u as=0.9p ps=6.3u w=3u l=0.8u pre_layout=0
X1 xa_fb xa_gn xa_t1 vssa sg13_lv_nmos ad=0.9p pd=6.3u as=0.9p ps=6.3u w=3u l=0.8u pre_layout=0
C0 xa_gp vssa 2e-15
C1 xa_gn vssa 1.5f
C2 xa_gp xa_t1 4e-16
C3 xa_gn xa_t1 5e-17
C4 xa_gp xa_gn 2.5e-16
C5 xa_gp l 5e-16
C6 xa_fa vssa 3,0e-15
C7 xa_fb vssa 3e-15
C8 xa_op xa_t1 2e-16
C9 xa_on xa_t1 2e-16
C10 xa_op vdda 1.2e-15
C11 xa_on vdda 1.2e-15
C12 xa_qx vdda 5e-16
C13 xa_qy vdda 5e-16
C14 q vssa 1e-15
C15 qb vssa 1.4e-15
C16 p vdda 8e-15
C17 n vdda 8e-15
C18 p xa_gp 1e-16
C19 n xa_gn 1e-16
C20 xa_gp xa_gp 3e-15
.ends pair

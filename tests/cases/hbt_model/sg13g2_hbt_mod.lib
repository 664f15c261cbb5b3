.subckt npn13G2_5t c b e bn t
.param Nx=1 dtemp=0
+selft=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ re = '99*(4/Nx)**1*vbic_re'
+ rbx = '99*(4/Nx)**0.5*vbic_rbx'
+ rbi = '99*(4/Nx)**0.5*vbic_rbx'
+ rth = '1*selft*99*(4/Nx)'
+ cth = '1e-12*(Nx*0.25)'
.ends npn13G2_5t

.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+le=0.9e-6
+El=le*1e6
+selft=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ re = '10*(4/Nx)**1*vbic_re'
+ rbx = '8*(4/Nx)**0.5*vbic_rbx'
+ rbi = '20*(4/Nx)**0.5*vbic_rbx'
+ rth = '1*selft*1000*(4/Nx)'
+ cth = '1e-12*(Nx*0.25)*El'
Rt t 0 R = 1e9
.ends npn13G2

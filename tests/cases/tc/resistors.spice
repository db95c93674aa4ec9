* poly resistors with a voltage-dependent body, in the layout of the kit's
.subckt plain_po r0 r1 sub
+ w=1 l=1
rplain r0 r1 plainbody r = {sheet*l/w}
.model plainbody r tc1 = 1e-3 tnom = 25
.ends plain_po

.subckt bent_po r0 r1 sub mult=1
+ w=1 l=1
.param rbody = {sheet*l/w} ;  body
* head
+ rhead = 50
rend1 r0 t1 head r = {rhead}
rend2 t2 r1 head r = {rhead}
rbody t1 t2 body r = {rbody*(1+0.01*sqrt(1+(abs(v(t1,t2)))**2))*
+ (1+0*v(sub,r1)) } ; voltage coefficient
.model body r tc1 = {-1.47e-3-5e-7*sheet} tc2 = 2.7e-6 tnom = 25
.model head r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends bent_po

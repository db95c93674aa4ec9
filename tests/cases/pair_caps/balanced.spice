* The cells of bench pair
* pair_balanced, extracted by Magic
.subckt pair_balanced ina inb outa outb tail bulk
X0 outa__label1xt0 ina__label3xt0 tail__label0xt0 bulk__label5xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.17 pd=1.34 as=0.17 ps=1.34 w=1 l=0.35
X1 outb__label2xt0 inb__label4xt0 tail__label0xt1 bulk__label5xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.17 pd=1.34 as=0.17 ps=1.34 w=1 l=0.35
Rw0 outa outa__label1xn1 0.49
Rw1 outb outb__label2xn1 0.49
Cw0 bulk ina__label3xn0 2.49793e-16
Cw1 bulk inb__label4xn0 2.49793e-16
Cw2 bulk outa__label1xn1 1.7778e-16
Cw3 bulk outb__label2xn1 1.7778e-16
Cw4 ina__label3xn0 outa__label1xn1 2.95325e-17
Cw5 inb__label4xn0 outb__label2xn1 2.95325e-17
Cw6 ina__label3xn0 inb__label4xn0 2.5405e-16
Cw7 outa__label1xn1 outb__label2xn1 5.32897e-16
Cw8 outa__label1xn1 tail__label0xn1 4.11528e-16
Cw9 outb__label2xn1 tail__label0xn1 4.11528e-16
Cw10 outa outa__label1xn1 3.0e-16
Cw11 tail__label0xn1 untied_substrate 7.0285e-17 **FLOATING
Rsubstrate untied_substrate 0 1m
.ends pair_balanced

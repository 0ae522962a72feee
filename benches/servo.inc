* dc servo of the sc cmfb: the switched caps hold out cm - ctrl at cmref - vcmb
.subckt cm_servo outp outn cmref vcmb ctrl fc=0
eserv serv 0 vol='v(vcmb)+0.5*(v(outp)+v(outn))-v(cmref)'
lserv serv ctrl 1e12
cforce ctrl force {fc*1+1e-21}
vforce force 0 dc 0 ac 1
.ends cm_servo

* dc servo of an integrator summing node pair, open at ac
.subckt sum_servo outp outn sump sumn ref
edp dp 0 vol='v(ref)+0.5*(v(outp)-v(outn))'
edn dn 0 vol='v(ref)-0.5*(v(outp)-v(outn))'
lsp dn sump 1e12
lsn dp sumn 1e12
.ends sum_servo

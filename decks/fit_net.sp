* dewl fit nets of {{cell}}: {{arcs}}
{{header}}
{{subckt}}

* one section of the 30-stage pi ladder, written at the first net and altered for the others
.subckt fit_pi near far
rwire near far {{rseg}}
cnear near 0 {{chalf}}
cfar far 0 {{chalf}}
.ends

vsupply vdd 0 {vdd}
{{sources}}
{{instance}}

xs1 drv n1 fit_pi
xs2 n1 n2 fit_pi
xs3 n2 n3 fit_pi
xs4 n3 n4 fit_pi
xs5 n4 n5 fit_pi
xs6 n5 n6 fit_pi
xs7 n6 n7 fit_pi
xs8 n7 n8 fit_pi
xs9 n8 n9 fit_pi
xs10 n9 n10 fit_pi
xs11 n10 n11 fit_pi
xs12 n11 n12 fit_pi
xs13 n12 n13 fit_pi
xs14 n13 n14 fit_pi
xs15 n14 n15 fit_pi
xs16 n15 n16 fit_pi
xs17 n16 n17 fit_pi
xs18 n17 n18 fit_pi
xs19 n18 n19 fit_pi
xs20 n19 n20 fit_pi
xs21 n20 n21 fit_pi
xs22 n21 n22 fit_pi
xs23 n22 n23 fit_pi
xs24 n23 n24 fit_pi
xs25 n24 n25 fit_pi
xs26 n25 n26 fit_pi
xs27 n26 n27 fit_pi
xs28 n27 n28 fit_pi
xs29 n28 n29 fit_pi
xs30 n29 far fit_pi
cload far 0 {{cload}}

.control
set num_threads=1
{{runs}}
.endc
.end

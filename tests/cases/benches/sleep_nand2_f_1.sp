* Three vectors of A B
* vector A B
*      0 0 0
*      1 1 0
*      2 1 1
Va a 0 dc 0 pwl( 0 0 20n 0 20.1n {vdd} 60n {vdd} )
Vb b 0 dc 0 pwl( 0 0 40n 0 40.1n {vdd} 60n {vdd} )

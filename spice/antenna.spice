* implant antenna: L in series with RA and CA, R across the terminals
* the antenna current is the current in RA, read as v(A)-v(B) over 10 ohm
.subckt antenna ANTP ANTN ca=4.5p la=6n
r_rad ANTP ANTN 400
l_ser ANTP a {la}
r_a a b 10
c_a b ANTN {ca}
.ends

* Enable count

* count the enables that the decoder drove
* A bench that runs the compiled decoder compares this count with N, because
* ngspice only warns when the module is missing and the enables then stay
* low. It reads the channel instance xdut and draws no current.
benables enabled 0 v={u(v(xdut.en0) - v(vdd) / 2) + u(v(xdut.en1) - v(vdd) / 2) + u(v(xdut.en2) - v(vdd) / 2) + u(v(xdut.en3) - v(vdd) / 2) + u(v(xdut.en4) - v(vdd) / 2) +
+ u(v(xdut.en5) - v(vdd) / 2) + u(v(xdut.en6) - v(vdd) / 2) + u(v(xdut.en7) - v(vdd) / 2) + u(v(xdut.en8) - v(vdd) / 2) + u(v(xdut.en9) - v(vdd) / 2) +
+ u(v(xdut.en10) - v(vdd) / 2) + u(v(xdut.en11) - v(vdd) / 2) + u(v(xdut.en12) - v(vdd) / 2) + u(v(xdut.en13) - v(vdd) / 2) + u(v(xdut.en14) - v(vdd) / 2) +
+ u(v(xdut.en15) - v(vdd) / 2) + u(v(xdut.en16) - v(vdd) / 2) + u(v(xdut.en17) - v(vdd) / 2) + u(v(xdut.en18) - v(vdd) / 2) + u(v(xdut.en19) - v(vdd) / 2) +
+ u(v(xdut.en20) - v(vdd) / 2) + u(v(xdut.en21) - v(vdd) / 2) + u(v(xdut.en22) - v(vdd) / 2) + u(v(xdut.en23) - v(vdd) / 2) + u(v(xdut.en24) - v(vdd) / 2) +
+ u(v(xdut.en25) - v(vdd) / 2) + u(v(xdut.en26) - v(vdd) / 2) + u(v(xdut.en27) - v(vdd) / 2) + u(v(xdut.en28) - v(vdd) / 2) + u(v(xdut.en29) - v(vdd) / 2)}

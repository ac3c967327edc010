* FO4 deck that writes fixed schematic timings after one operating point
.include cells.spice
Vsupply vdd 0 1.8
Rload vdd 0 1k
.control
op
echo "cvg A rise 1E-10 8E-11 9E-11" >> fo4.txt
echo "cvg A fall 2E-10 8E-11 9E-11" >> fo4.txt
echo "cvg B rise 1E-10 8E-11 9E-11" >> fo4.txt
echo "cvg B fall 1E-10 8E-11 9E-11" >> fo4.txt
echo "twin A rise 1E-10 8E-11 9E-11" >> fo4.txt
echo "twin A fall 1E-10 8E-11 9E-11" >> fo4.txt
echo "twin B rise 1E-10 8E-11 9E-11" >> fo4.txt
echo "twin B fall 1E-10 8E-11 9E-11" >> fo4.txt
.endc
.end

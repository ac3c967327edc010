VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cvg_inv_f_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2,720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
END cvg_inv_f_1
END LIBRARY

VERSION 5.8 ;
MACRO bp_nosize
    CLASS PAD INOUT ;
    ORIGIN 0.000 0.000 ;
END bp_nosize
END LIBRARY

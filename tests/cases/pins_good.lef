# ============================================================================
# pins_good.lef : pin-access test cells whose pins are reached
# ============================================================================
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pins_open
    CLASS CORE ;
    FOREIGN pins_open 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.28 0.60 1.51 3.18 ;
        END
    END Y
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 1.52 0.79 1.85 ;
        END
    END A
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 1.92 4 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.92 0.22 ;
        END
    END VSS
END pins_open

# A is reached only through a 0.80 um Metal2 channel, the narrowest that
# gives it an access point at every offset in N and FS.
MACRO pins_channel_wide
    CLASS CORE ;
    FOREIGN pins_channel_wide 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.20 1.52 1.72 1.85 ;
        END
    END A
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 1.92 4 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.92 0.22 ;
        END
    END VSS
    OBS
        LAYER Metal2 ;
            RECT 0.00 0.60 0.56 3.10 ;
            RECT 1.36 0.60 1.92 3.10 ;
    END
END pins_channel_wide

# A lies under a 0.82 um gap between two Metal2 bars, which leaves room for
# a Via1 centre only from y = 1.50 to 1.70 um. That span holds a Metal1 track
# or half track at each of the 8 y offsets, while the centre of A and its
# Via1 enclosure positions lie outside it, so the tracks decide access.
MACRO pins_window_wide
    CLASS CORE ;
    FOREIGN pins_window_wide 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.72 1.10 1.20 1.90 ;
        END
    END A
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 1.92 4 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.92 0.22 ;
        END
    END VSS
    OBS
        LAYER Metal2 ;
            RECT 0.00 0.60 1.92 1.19 ;
            RECT 0.00 2.01 1.92 3.10 ;
    END
END pins_window_wide

END LIBRARY

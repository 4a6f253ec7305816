# ============================================================================
# pins_bad.lef : pin-access test cells with unreachable pins
# ============================================================================
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# A sits under a Metal2 obstruction wider than the pin by more than the
# Metal2 spacing, so no Via1 can land on it at any offset.
MACRO pins_blocked
    CLASS CORE ;
    FOREIGN pins_blocked 0 0 ;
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
    OBS
        LAYER Metal2 ;
            RECT 0.00 1.00 1.05 2.40 ;
    END
END pins_blocked

# A and B are both blocked, so the router names only the first of them in
# one pass and the check has to find B in a second one.
MACRO pins_blocked_twice
    CLASS CORE ;
    FOREIGN pins_blocked_twice 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.88 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.24 0.60 2.47 3.18 ;
        END
    END Y
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 2.32 0.79 2.65 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 1.12 0.79 1.45 ;
        END
    END B
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 2.88 4 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 2.88 0.22 ;
        END
    END VSS
    OBS
        LAYER Metal2 ;
            RECT 0.00 0.60 1.40 3.10 ;
    END
END pins_blocked_twice

# The blocked A comes before Y, so Y is measured only in a later pass.
MACRO pins_blocked_first
    CLASS CORE ;
    FOREIGN pins_blocked_first 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 1.52 0.79 1.85 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.28 0.60 1.51 3.18 ;
        END
    END Y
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
            RECT 0.00 1.00 1.05 2.40 ;
    END
END pins_blocked_first

# As pins_channel_wide in pins_good.lef with its left wall 5 nm further in,
# which leaves A without an access point at the x offset 0.18 um in every row.
MACRO pins_channel_narrow
    CLASS CORE ;
    FOREIGN pins_channel_narrow 0 0 ;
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
            RECT 0.00 0.60 0.565 3.10 ;
            RECT 1.36 0.60 1.92 3.10 ;
    END
END pins_channel_narrow

# As pins_window_wide in pins_good.lef with its lower bar 5 nm higher, which
# leaves the Via1 span without the track phase of y = 1.50 um. A then has no
# access point in N rows at y offsets 0.18 and 0.42 um and in FS rows at
# 0.12 and 0.36 um, though an N row at 0 and an FS row at 3.78 um reach it.
MACRO pins_window_narrow
    CLASS CORE ;
    FOREIGN pins_window_narrow 0 0 ;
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
            RECT 0.00 0.60 1.92 1.195 ;
            RECT 0.00 2.01 1.92 3.10 ;
    END
END pins_window_narrow

# Only the rails, so there is nothing for pin access to judge.
MACRO pins_rails_only
    CLASS CORE ;
    FOREIGN pins_rails_only 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 0.96 4 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 0.96 0.22 ;
        END
    END VSS
END pins_rails_only

END LIBRARY

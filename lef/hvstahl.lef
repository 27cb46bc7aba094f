VERSION 5.8 ;
MACRO hvstahl
    CLASS CORE ;
    FOREIGN hvstahl 0 0 ;
    ORIGIN 0 0 ;
    SIZE 25.92 BY 6.3 ;
    SYMMETRY X Y ;
    SITE onrow_hv33 ;
    PIN D0
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.673 ;
        PORT
            LAYER Metal1 ;
                RECT 3.655 0.71 4.03 0.97 ;
                RECT 3.67 2.86 4.905 3.02 ;
                RECT 3.695 0.735 3.985 0.945 ;
                RECT 3.695 2.835 3.985 3.045 ;
                RECT 3.695 3.675 3.985 3.885 ;
                RECT 3.76 3.7 3.92 5 ;
            LAYER Metal2 ;
                RECT 3.74 0.695 3.94 0.985 ;
                RECT 3.74 0.695 3.94 3.925 ;
                RECT 3.74 2.795 3.94 3.085 ;
                RECT 3.74 3.635 3.94 3.925 ;
            LAYER Via1 ;
                RECT 3.745 0.745 3.935 0.935 ;
                RECT 3.745 2.845 3.935 3.035 ;
                RECT 3.745 3.685 3.935 3.875 ;
        END
    END D0
    PIN D1
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 1.441 ;
        PORT
            LAYER Metal1 ;
                RECT 20.835 2.02 22.165 2.18 ;
                RECT 21.305 1.995 21.77 2.205 ;
                RECT 21.455 1.155 21.745 1.365 ;
                RECT 21.455 4.515 21.745 4.725 ;
                RECT 21.52 0.9 21.68 1.34 ;
                RECT 21.52 4.54 21.68 5 ;
            LAYER Metal2 ;
                RECT 21.5 1.115 21.7 1.405 ;
                RECT 21.5 1.115 21.7 4.765 ;
                RECT 21.5 1.955 21.7 2.245 ;
                RECT 21.5 4.475 21.7 4.765 ;
            LAYER Via1 ;
                RECT 21.505 1.165 21.695 1.355 ;
                RECT 21.505 2.005 21.695 2.195 ;
                RECT 21.505 4.525 21.695 4.715 ;
        END
    END D1
    PIN CK
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 1.07 ;
        PORT
            LAYER Metal1 ;
                RECT 1.81 2.44 11.74 2.6 ;
                RECT 2.205 2.02 2.465 2.18 ;
                RECT 2.255 2.02 2.96 2.18 ;
                RECT 2.8 2.02 2.96 2.6 ;
                RECT 2.8 2.44 3.44 2.6 ;
                RECT 3.23 2.86 3.49 3.02 ;
                RECT 3.28 2.44 3.44 3.02 ;
                RECT 3.28 2.44 3.92 2.6 ;
                RECT 3.76 2.44 4.88 2.6 ;
                RECT 4.72 2.44 5.295 2.6 ;
                RECT 5.135 2.44 5.71 2.6 ;
                RECT 5.55 2.44 6.32 2.6 ;
                RECT 6.16 2.44 6.795 2.6 ;
                RECT 6.635 2.44 7.21 2.6 ;
                RECT 7.05 2.44 7.76 2.6 ;
                RECT 7.6 2.44 8.215 2.6 ;
                RECT 8.055 2.44 8.72 2.6 ;
                RECT 8.56 2.44 9.23 2.6 ;
                RECT 9.07 2.44 9.645 2.6 ;
                RECT 9.485 2.44 10.16 2.6 ;
                RECT 10 2.44 10.575 2.6 ;
                RECT 10.415 2.44 11.12 2.6 ;
                RECT 10.895 2.415 11.185 2.625 ;
                RECT 10.895 4.935 11.185 5.145 ;
                RECT 10.96 4.96 12.08 5.12 ;
                RECT 11.92 4.96 12.56 5.12 ;
                RECT 12.4 4.96 12.975 5.12 ;
                RECT 12.815 4.96 13.52 5.12 ;
                RECT 13.36 4.96 14 5.12 ;
                RECT 13.84 4.96 14.48 5.12 ;
                RECT 14.32 4.96 15.44 5.12 ;
                RECT 15.28 4.96 15.92 5.12 ;
                RECT 15.76 4.96 16.335 5.12 ;
                RECT 16.175 4.96 16.845 5.12 ;
                RECT 16.685 4.96 17.26 5.12 ;
                RECT 17.1 4.96 17.84 5.12 ;
                RECT 17.68 4.96 17.84 5.54 ;
                RECT 17.68 5.38 18.8 5.54 ;
                RECT 18.64 5.38 19.215 5.54 ;
                RECT 19.055 5.38 19.76 5.54 ;
                RECT 19.6 5.38 20.24 5.54 ;
                RECT 20.015 2.835 20.305 3.045 ;
                RECT 20.015 5.355 20.305 5.565 ;
                RECT 20.08 2.86 20.655 3.02 ;
                RECT 20.495 2.86 21.68 3.02 ;
                RECT 21.52 2.86 22.64 3.02 ;
                RECT 22.43 2.86 22.69 3.02 ;
                RECT 22.48 2.44 22.64 3.02 ;
                RECT 22.48 2.44 23.12 2.6 ;
                RECT 22.96 2.44 23.535 2.6 ;
                RECT 23.325 2.02 23.585 2.18 ;
                RECT 23.375 2.02 23.535 2.6 ;
            LAYER Metal2 ;
                RECT 10.94 2.375 11.14 2.665 ;
                RECT 10.94 2.375 11.14 5.185 ;
                RECT 10.94 4.895 11.14 5.185 ;
                RECT 20.06 2.795 20.26 3.085 ;
                RECT 20.06 2.795 20.26 5.605 ;
                RECT 20.06 5.315 20.26 5.605 ;
            LAYER Via1 ;
                RECT 10.945 2.425 11.135 2.615 ;
                RECT 10.945 4.945 11.135 5.135 ;
                RECT 20.065 2.845 20.255 3.035 ;
                RECT 20.065 5.365 20.255 5.555 ;
        END
    END CK
    PIN CKB
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.78 ;
        PORT
            LAYER Metal1 ;
                RECT 2.205 2.86 2.465 3.02 ;
                RECT 2.255 2.86 2.415 3.44 ;
                RECT 2.255 3.28 2.96 3.44 ;
                RECT 2.8 3.28 3.44 3.44 ;
                RECT 3.14 2.02 5.845 2.18 ;
                RECT 3.215 1.995 3.505 2.205 ;
                RECT 3.215 3.255 3.505 3.465 ;
                RECT 3.23 2.02 3.49 2.18 ;
                RECT 3.28 3.28 3.92 3.44 ;
                RECT 3.76 3.28 4.88 3.44 ;
                RECT 4.72 3.28 5.295 3.44 ;
                RECT 5.135 3.28 5.71 3.44 ;
                RECT 5.55 3.28 6.32 3.44 ;
                RECT 6.16 3.28 6.795 3.44 ;
                RECT 6.635 3.28 7.21 3.44 ;
                RECT 7.05 3.28 7.76 3.44 ;
                RECT 7.6 3.28 8.215 3.44 ;
                RECT 8.055 3.28 8.72 3.44 ;
                RECT 8.56 3.28 9.23 3.44 ;
                RECT 9.07 3.28 9.645 3.44 ;
                RECT 9.485 3.28 9.645 3.86 ;
                RECT 9.485 3.7 10.16 3.86 ;
                RECT 10 3.7 10.575 3.86 ;
                RECT 10.415 3.7 11.12 3.86 ;
                RECT 10.96 3.7 12.08 3.86 ;
                RECT 11.92 3.7 12.56 3.86 ;
                RECT 12.4 3.7 12.975 3.86 ;
                RECT 12.815 3.7 13.52 3.86 ;
                RECT 13.36 3.7 14 3.86 ;
                RECT 13.84 3.7 14.48 3.86 ;
                RECT 14.32 3.7 15.44 3.86 ;
                RECT 15.28 3.7 15.92 3.86 ;
                RECT 15.76 3.7 16.335 3.86 ;
                RECT 16.175 3.7 16.845 3.86 ;
                RECT 16.685 3.7 17.26 3.86 ;
                RECT 17.1 3.7 17.84 3.86 ;
                RECT 17.68 3.7 18.8 3.86 ;
                RECT 18.64 3.7 19.215 3.86 ;
                RECT 19.055 3.7 19.76 3.86 ;
                RECT 19.6 3.7 20.24 3.86 ;
                RECT 20.08 3.7 20.655 3.86 ;
                RECT 20.495 3.7 21.68 3.86 ;
                RECT 21.52 3.28 21.68 3.86 ;
                RECT 21.52 3.28 22.64 3.44 ;
                RECT 22.345 1.995 22.775 2.205 ;
                RECT 22.415 3.255 22.705 3.465 ;
                RECT 22.43 2.02 22.69 2.18 ;
                RECT 22.48 3.28 23.12 3.44 ;
                RECT 22.96 3.28 23.535 3.44 ;
                RECT 23.325 2.86 23.585 3.02 ;
                RECT 23.375 2.86 23.535 3.44 ;
            LAYER Metal2 ;
                RECT 3.26 1.955 3.46 2.245 ;
                RECT 3.26 1.955 3.46 3.505 ;
                RECT 3.26 3.215 3.46 3.505 ;
                RECT 22.46 1.955 22.66 2.245 ;
                RECT 22.46 1.955 22.66 3.505 ;
                RECT 22.46 3.215 22.66 3.505 ;
            LAYER Via1 ;
                RECT 3.265 2.005 3.455 2.195 ;
                RECT 3.265 3.265 3.455 3.455 ;
                RECT 22.465 2.005 22.655 2.195 ;
                RECT 22.465 3.265 22.655 3.455 ;
        END
    END CKB
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 1.88 ;
        PORT
            LAYER Metal1 ;
                RECT 8.005 2.86 8.265 3.02 ;
                RECT 8.055 2.86 8.72 3.02 ;
                RECT 8.56 2.86 9.23 3.02 ;
                RECT 9.07 2.86 9.645 3.02 ;
                RECT 9.485 2.86 10.16 3.02 ;
                RECT 10 2.86 10.575 3.02 ;
                RECT 10.365 2.86 10.625 3.02 ;
                RECT 10.415 2.86 11.12 3.02 ;
                RECT 10.96 2.86 12.08 3.02 ;
                RECT 11.92 2.44 12.08 3.02 ;
                RECT 11.92 2.44 12.56 2.6 ;
                RECT 12.4 2.44 12.975 2.6 ;
                RECT 12.815 2.44 13.52 2.6 ;
                RECT 13.36 2.44 14 2.6 ;
                RECT 13.775 2.415 14.065 2.625 ;
                RECT 13.775 4.095 14.065 4.305 ;
                RECT 13.79 2.44 14.05 2.6 ;
                RECT 13.84 4.12 14.48 4.28 ;
                RECT 14.32 4.12 15.44 4.28 ;
                RECT 14.66 2.02 18.825 2.18 ;
                RECT 15.215 1.995 15.505 2.205 ;
                RECT 15.215 4.095 15.505 4.305 ;
                RECT 15.28 2.02 15.92 2.18 ;
                RECT 15.71 2.02 15.97 2.18 ;
                RECT 15.76 2.02 16.335 2.18 ;
                RECT 16.175 2.02 16.845 2.18 ;
                RECT 16.685 2.02 17.26 2.18 ;
                RECT 17.1 2.02 17.84 2.18 ;
                RECT 17.68 2.02 18.8 2.18 ;
                RECT 18.64 2.02 18.8 2.6 ;
                RECT 18.64 2.44 18.8 3.02 ;
                RECT 18.64 2.86 19.215 3.02 ;
                RECT 19.005 2.86 19.265 3.02 ;
            LAYER Metal2 ;
                RECT 13.82 2.375 14.02 2.665 ;
                RECT 13.82 2.375 14.02 4.345 ;
                RECT 13.82 4.055 14.02 4.345 ;
                RECT 15.26 1.955 15.46 2.245 ;
                RECT 15.26 1.955 15.46 4.345 ;
                RECT 15.26 4.055 15.46 4.345 ;
            LAYER Via1 ;
                RECT 13.825 2.425 14.015 2.615 ;
                RECT 13.825 4.105 14.015 4.295 ;
                RECT 15.265 2.005 15.455 2.195 ;
                RECT 15.265 4.105 15.455 4.295 ;
        END
    END EN
    PIN ENB
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.54 ;
        PORT
            LAYER Metal1 ;
                RECT 7.44 2.02 14.48 2.18 ;
                RECT 9.435 2.02 9.695 2.18 ;
                RECT 9.485 2.02 10.16 2.18 ;
                RECT 10 2.02 10.575 2.18 ;
                RECT 10.415 2.02 11.12 2.18 ;
                RECT 10.96 2.02 12.08 2.18 ;
                RECT 11.92 2.02 12.56 2.18 ;
                RECT 12.4 2.02 12.975 2.18 ;
                RECT 12.815 2.02 13.52 2.18 ;
                RECT 13.36 2.02 14 2.18 ;
                RECT 13.84 2.02 14.48 2.18 ;
                RECT 14.32 2.02 14.48 2.6 ;
                RECT 14.32 2.44 15.44 2.6 ;
                RECT 15.28 2.44 15.92 2.6 ;
                RECT 15.76 2.44 16.335 2.6 ;
                RECT 16.175 2.44 16.845 2.6 ;
                RECT 16.685 2.44 17.26 2.6 ;
                RECT 17.1 2.44 17.84 2.6 ;
                RECT 17.68 2.44 17.84 3.02 ;
                RECT 17.68 2.86 17.84 3.44 ;
                RECT 17.68 3.28 18.8 3.44 ;
                RECT 18.64 3.28 19.215 3.44 ;
                RECT 19.005 2.02 19.265 2.18 ;
                RECT 19.055 2.02 19.76 2.18 ;
                RECT 19.055 3.28 19.76 3.44 ;
                RECT 19.6 2.02 19.76 2.6 ;
                RECT 19.6 2.44 19.76 3.02 ;
                RECT 19.6 2.86 19.76 3.44 ;
        END
    END ENB
    PIN Q0
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.255 ;
        ANTENNADIFFAREA 1.07 ;
        PORT
            LAYER Metal1 ;
                RECT 0.515 2.02 2.025 2.18 ;
                RECT 0.54 2.02 0.8 2.18 ;
                RECT 0.59 2.02 1.165 2.18 ;
                RECT 1.005 2.02 1.58 2.18 ;
                RECT 1.42 2.02 2 2.18 ;
                RECT 1.84 1.6 2 2.18 ;
                RECT 1.84 1.6 2.415 1.76 ;
                RECT 2.255 1.18 2.415 1.76 ;
                RECT 2.255 1.18 2.96 1.34 ;
                RECT 2.8 1.18 3.44 1.34 ;
                RECT 3.28 1.18 3.92 1.34 ;
                RECT 3.76 1.18 4.88 1.34 ;
                RECT 4.635 3.7 4.965 4 ;
                RECT 4.655 1.155 4.945 1.365 ;
                RECT 4.655 3.675 4.945 3.885 ;
                RECT 4.72 1.13 4.88 1.39 ;
            LAYER Metal2 ;
                RECT 4.7 1.115 4.9 1.405 ;
                RECT 4.7 1.115 4.9 3.925 ;
                RECT 4.7 3.635 4.9 3.925 ;
            LAYER Via1 ;
                RECT 4.705 1.165 4.895 1.355 ;
                RECT 4.705 3.685 4.895 3.875 ;
        END
    END Q0
    PIN Q1
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.255 ;
        ANTENNADIFFAREA 1.565 ;
        PORT
            LAYER Metal1 ;
                RECT 17.575 1.13 17.95 1.39 ;
                RECT 17.615 1.155 17.905 1.365 ;
                RECT 17.615 4.095 17.905 4.305 ;
                RECT 17.68 4.07 17.84 4.33 ;
                RECT 17.68 4.12 18.8 4.28 ;
                RECT 18.64 4.12 19.215 4.28 ;
                RECT 19.055 4.12 19.76 4.28 ;
                RECT 19.6 4.12 20.24 4.28 ;
                RECT 20.08 4.12 20.655 4.28 ;
                RECT 20.495 4.12 21.68 4.28 ;
                RECT 21.52 4.12 22.64 4.28 ;
                RECT 22.48 3.7 22.64 4.28 ;
                RECT 22.48 3.7 23.12 3.86 ;
                RECT 22.96 3.7 23.535 3.86 ;
                RECT 23.375 3.7 24.08 3.86 ;
                RECT 23.765 2.86 25.4 3.02 ;
                RECT 23.92 3.7 24.495 3.86 ;
                RECT 24.335 3.7 24.91 3.86 ;
                RECT 24.75 3.7 25.325 3.86 ;
                RECT 25.115 2.86 25.375 3.02 ;
                RECT 25.165 2.86 25.325 3.44 ;
                RECT 25.165 3.28 25.325 3.86 ;
            LAYER Metal2 ;
                RECT 17.66 1.115 17.86 1.405 ;
                RECT 17.66 1.115 17.86 4.345 ;
                RECT 17.66 4.055 17.86 4.345 ;
            LAYER Via1 ;
                RECT 17.665 1.165 17.855 1.355 ;
                RECT 17.665 4.105 17.855 4.295 ;
        END
    END Q1
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 6.08 25.92 6.52 ;
                RECT 1.005 5.44 1.165 6.3 ;
                RECT 6.635 5.44 6.795 6.3 ;
                RECT 15.28 5.44 15.44 6.3 ;
                RECT 20.495 5.44 20.655 6.3 ;
                RECT 24.75 5.44 24.91 6.3 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 25.92 0.22 ;
                RECT 1.005 0 1.165 0.86 ;
                RECT 6.635 0 6.795 0.86 ;
                RECT 11.92 0 12.08 0.86 ;
                RECT 20.495 0 20.655 0.86 ;
                RECT 24.75 0 24.91 0.86 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.175 0.6 0.335 1.76 ;
            RECT 0.175 1.6 0.335 2.18 ;
            RECT 0.175 2.02 0.335 2.6 ;
            RECT 0.175 2.44 0.335 3.02 ;
            RECT 0.175 2.44 0.75 2.6 ;
            RECT 0.175 2.86 0.335 3.44 ;
            RECT 0.175 3.28 0.335 5.7 ;
            RECT 0.59 2.44 1.165 2.6 ;
            RECT 1.005 2.44 1.58 2.6 ;
            RECT 1.37 2.44 1.63 2.6 ;
            RECT 1.765 0.6 2.08 0.92 ;
            RECT 1.775 0.735 2.065 0.945 ;
            RECT 1.775 4.095 2.065 4.305 ;
            RECT 1.84 4.12 2 5.7 ;
            RECT 2.725 0.6 3.04 0.92 ;
            RECT 2.735 0.735 3.025 0.945 ;
            RECT 2.735 1.575 3.025 1.785 ;
            RECT 2.735 4.095 3.025 4.305 ;
            RECT 2.8 1.6 3.44 1.76 ;
            RECT 2.8 4.12 2.96 5.7 ;
            RECT 3.28 1.6 3.92 1.76 ;
            RECT 3.76 1.6 4.88 1.76 ;
            RECT 4.72 1.6 5.295 1.76 ;
            RECT 5.085 2.86 5.345 3.02 ;
            RECT 5.135 1.6 5.71 1.76 ;
            RECT 5.135 2.86 5.71 3.02 ;
            RECT 5.455 0.71 5.805 0.97 ;
            RECT 5.455 4.07 5.805 4.33 ;
            RECT 5.55 1.6 6.32 1.76 ;
            RECT 5.55 2.86 6.32 3.02 ;
            RECT 6.025 1.995 6.455 2.205 ;
            RECT 6.095 1.155 6.385 1.365 ;
            RECT 6.095 4.935 6.385 5.145 ;
            RECT 6.11 2.02 6.37 2.18 ;
            RECT 6.16 1.18 6.795 1.34 ;
            RECT 6.16 1.6 6.795 1.76 ;
            RECT 6.16 2.86 6.795 3.02 ;
            RECT 6.16 4.96 6.795 5.12 ;
            RECT 6.635 1.18 7.21 1.34 ;
            RECT 6.635 1.6 6.795 2.18 ;
            RECT 6.635 2.02 7.21 2.18 ;
            RECT 6.635 2.86 7.21 3.02 ;
            RECT 6.635 4.96 7.21 5.12 ;
            RECT 7 2.02 7.26 2.18 ;
            RECT 7.05 1.18 7.76 1.34 ;
            RECT 7.05 2.86 7.76 3.02 ;
            RECT 7.05 4.96 7.76 5.12 ;
            RECT 7.535 2.835 7.825 3.045 ;
            RECT 7.535 4.515 7.825 4.725 ;
            RECT 7.6 0.9 7.76 1.34 ;
            RECT 7.6 1.18 8.215 1.34 ;
            RECT 7.6 4.54 8.215 4.7 ;
            RECT 7.6 4.91 7.76 5.17 ;
            RECT 8.055 1.18 8.72 1.34 ;
            RECT 8.055 4.54 8.72 4.7 ;
            RECT 8.455 0.71 8.83 0.97 ;
            RECT 8.495 0.735 8.785 0.945 ;
            RECT 8.495 1.575 8.785 1.785 ;
            RECT 8.56 1.18 9.23 1.34 ;
            RECT 8.56 1.6 9.23 1.76 ;
            RECT 8.56 4.54 9.23 4.7 ;
            RECT 8.56 4.91 8.72 5.17 ;
            RECT 8.56 4.96 9.23 5.12 ;
            RECT 9.07 0.9 9.23 1.34 ;
            RECT 9.07 1.6 9.645 1.76 ;
            RECT 9.07 4.54 9.645 4.7 ;
            RECT 9.07 4.96 9.645 5.12 ;
            RECT 9.485 1.6 10.16 1.76 ;
            RECT 9.485 4.54 10.16 4.7 ;
            RECT 9.485 4.96 10.16 5.12 ;
            RECT 9.895 0.71 10.27 0.97 ;
            RECT 9.935 0.735 10.225 0.945 ;
            RECT 9.935 3.255 10.225 3.465 ;
            RECT 9.935 4.935 10.225 5.145 ;
            RECT 10 1.6 10.575 1.76 ;
            RECT 10 3.28 10.575 3.44 ;
            RECT 10 4.54 10.575 4.7 ;
            RECT 10.415 1.6 11.12 1.76 ;
            RECT 10.415 3.28 11.12 3.44 ;
            RECT 10.415 4.54 11.12 4.7 ;
            RECT 10.96 0.9 11.12 1.34 ;
            RECT 10.96 1.18 12.08 1.34 ;
            RECT 10.96 1.6 12.08 1.76 ;
            RECT 10.96 3.28 12.08 3.44 ;
            RECT 10.96 4.54 12.08 4.7 ;
            RECT 11.855 1.155 12.145 1.365 ;
            RECT 11.855 4.095 12.145 4.305 ;
            RECT 11.92 1.6 12.56 1.76 ;
            RECT 11.92 3.28 12.56 3.44 ;
            RECT 11.92 4.12 12.56 4.28 ;
            RECT 11.92 4.54 12.56 4.7 ;
            RECT 12.335 0.735 12.625 0.945 ;
            RECT 12.335 1.575 12.625 1.785 ;
            RECT 12.35 2.86 12.61 3.02 ;
            RECT 12.4 0.76 12.975 0.92 ;
            RECT 12.4 2.86 12.975 3.02 ;
            RECT 12.4 3.28 12.975 3.44 ;
            RECT 12.4 4.12 12.975 4.28 ;
            RECT 12.4 4.54 12.975 4.7 ;
            RECT 12.815 0.76 13.52 0.92 ;
            RECT 12.815 1.3 12.975 1.76 ;
            RECT 12.815 1.6 13.52 1.76 ;
            RECT 12.815 2.86 13.52 3.02 ;
            RECT 12.815 3.28 13.52 3.44 ;
            RECT 12.815 4.12 13.52 4.28 ;
            RECT 12.815 4.54 13.52 4.7 ;
            RECT 13.295 1.155 13.585 1.365 ;
            RECT 13.295 4.095 13.585 4.305 ;
            RECT 13.36 0.71 13.52 0.97 ;
            RECT 13.36 1.18 14 1.34 ;
            RECT 13.36 1.6 14 1.76 ;
            RECT 13.36 2.86 14 3.02 ;
            RECT 13.36 3.28 14 3.44 ;
            RECT 13.36 4.54 14 4.7 ;
            RECT 13.84 1.18 14.48 1.34 ;
            RECT 13.84 1.6 14.48 1.76 ;
            RECT 13.84 2.86 14.48 3.02 ;
            RECT 13.84 3.28 14.48 3.44 ;
            RECT 13.84 4.54 14.48 4.7 ;
            RECT 14.215 0.71 14.59 0.97 ;
            RECT 14.255 0.735 14.545 0.945 ;
            RECT 14.255 4.515 14.545 4.725 ;
            RECT 14.32 1.18 15.44 1.34 ;
            RECT 14.32 1.6 15.44 1.76 ;
            RECT 14.32 2.86 15.44 3.02 ;
            RECT 14.32 3.28 15.44 3.44 ;
            RECT 14.32 4.54 15.44 4.7 ;
            RECT 15.28 0.9 15.44 1.34 ;
            RECT 15.28 1.6 15.92 1.76 ;
            RECT 15.28 2.86 15.92 3.02 ;
            RECT 15.28 3.28 15.92 3.44 ;
            RECT 15.28 4.54 15.92 4.7 ;
            RECT 15.695 0.735 15.985 0.945 ;
            RECT 15.695 2.835 15.985 3.045 ;
            RECT 15.71 2.86 15.97 3.02 ;
            RECT 15.76 0.76 16.335 0.92 ;
            RECT 15.76 1.6 16.335 1.76 ;
            RECT 15.76 3.28 16.335 3.44 ;
            RECT 15.76 4.54 16.335 4.7 ;
            RECT 16.175 0.71 16.335 0.97 ;
            RECT 16.175 0.76 16.845 0.92 ;
            RECT 16.175 1.6 16.845 1.76 ;
            RECT 16.175 3.28 16.845 3.44 ;
            RECT 16.175 4.07 16.335 4.33 ;
            RECT 16.175 4.12 16.845 4.28 ;
            RECT 16.175 4.54 16.845 4.7 ;
            RECT 16.685 0.76 17.26 0.92 ;
            RECT 16.685 1.3 16.845 1.76 ;
            RECT 16.685 3.28 17.26 3.44 ;
            RECT 16.685 4.07 16.845 4.33 ;
            RECT 16.685 4.54 17.26 4.7 ;
            RECT 17.05 2.86 17.31 3.02 ;
            RECT 17.1 0.76 17.26 1.34 ;
            RECT 17.1 1.18 17.26 1.76 ;
            RECT 17.1 1.6 17.84 1.76 ;
            RECT 17.1 2.86 17.26 3.44 ;
            RECT 17.1 4.54 17.84 4.7 ;
            RECT 17.68 1.6 18.8 1.76 ;
            RECT 17.68 4.54 18.8 4.7 ;
            RECT 18.575 1.155 18.865 1.365 ;
            RECT 18.575 4.515 18.865 4.725 ;
            RECT 18.64 0.9 18.8 1.34 ;
            RECT 18.64 1.6 19.215 1.76 ;
            RECT 18.64 4.54 18.8 5 ;
            RECT 19.055 1.6 19.76 1.76 ;
            RECT 19.535 1.575 19.825 1.785 ;
            RECT 19.535 4.515 19.825 4.725 ;
            RECT 19.6 0.9 19.76 1.76 ;
            RECT 19.6 4.54 19.76 5 ;
            RECT 20.03 2.02 20.29 2.18 ;
            RECT 20.08 2.02 20.655 2.18 ;
            RECT 20.495 1.6 20.655 2.18 ;
            RECT 20.495 1.6 21.68 1.76 ;
            RECT 21.52 1.6 22.64 1.76 ;
            RECT 22.48 1.6 23.12 1.76 ;
            RECT 22.895 1.575 23.185 1.785 ;
            RECT 22.895 4.515 23.185 4.725 ;
            RECT 22.96 0.6 23.12 1.76 ;
            RECT 22.96 4.54 23.12 5.7 ;
            RECT 23.855 1.575 24.145 1.785 ;
            RECT 23.855 4.515 24.145 4.725 ;
            RECT 23.92 0.6 24.08 1.76 ;
            RECT 23.92 4.54 24.08 5.7 ;
            RECT 24.285 2.02 24.545 2.18 ;
            RECT 24.335 2.02 24.91 2.18 ;
            RECT 24.75 2.02 25.325 2.18 ;
            RECT 25.165 2.02 25.74 2.18 ;
            RECT 25.58 0.6 25.74 1.76 ;
            RECT 25.58 1.6 25.74 2.18 ;
            RECT 25.58 2.02 25.74 2.6 ;
            RECT 25.58 2.44 25.74 3.02 ;
            RECT 25.58 2.86 25.74 3.44 ;
            RECT 25.58 3.28 25.74 5.7 ;
        LAYER Metal2 ;
            RECT 1.82 0.695 2.02 0.985 ;
            RECT 1.82 0.695 2.02 4.345 ;
            RECT 1.82 4.055 2.02 4.345 ;
            RECT 2.78 0.695 2.98 0.985 ;
            RECT 2.78 0.695 2.98 4.345 ;
            RECT 2.78 1.535 2.98 1.825 ;
            RECT 2.78 4.055 2.98 4.345 ;
            RECT 6.14 1.115 6.34 1.405 ;
            RECT 6.14 1.115 6.34 5.185 ;
            RECT 6.14 1.955 6.34 2.245 ;
            RECT 6.14 4.895 6.34 5.185 ;
            RECT 7.58 2.795 7.78 3.085 ;
            RECT 7.58 2.795 7.78 4.765 ;
            RECT 7.58 4.475 7.78 4.765 ;
            RECT 8.54 0.695 8.74 0.985 ;
            RECT 8.54 0.695 8.74 1.825 ;
            RECT 8.54 1.535 8.74 1.825 ;
            RECT 9.98 0.695 10.18 0.985 ;
            RECT 9.98 0.695 10.18 5.185 ;
            RECT 9.98 3.215 10.18 3.505 ;
            RECT 9.98 4.895 10.18 5.185 ;
            RECT 11.9 1.115 12.1 1.405 ;
            RECT 11.9 1.115 12.1 4.345 ;
            RECT 11.9 4.055 12.1 4.345 ;
            RECT 12.38 0.695 12.58 0.985 ;
            RECT 12.38 0.695 12.58 1.825 ;
            RECT 12.38 1.535 12.58 1.825 ;
            RECT 13.34 1.115 13.54 1.405 ;
            RECT 13.34 1.115 13.54 4.345 ;
            RECT 13.34 4.055 13.54 4.345 ;
            RECT 14.3 0.695 14.5 0.985 ;
            RECT 14.3 0.695 14.5 4.765 ;
            RECT 14.3 4.475 14.5 4.765 ;
            RECT 15.74 0.695 15.94 0.985 ;
            RECT 15.74 0.695 15.94 3.085 ;
            RECT 15.74 2.795 15.94 3.085 ;
            RECT 18.62 1.115 18.82 1.405 ;
            RECT 18.62 1.115 18.82 4.765 ;
            RECT 18.62 4.475 18.82 4.765 ;
            RECT 19.58 1.535 19.78 1.825 ;
            RECT 19.58 1.535 19.78 4.765 ;
            RECT 19.58 4.475 19.78 4.765 ;
            RECT 22.94 1.535 23.14 1.825 ;
            RECT 22.94 1.535 23.14 4.765 ;
            RECT 22.94 4.475 23.14 4.765 ;
            RECT 23.9 1.535 24.1 1.825 ;
            RECT 23.9 1.535 24.1 4.765 ;
            RECT 23.9 4.475 24.1 4.765 ;
        LAYER Via1 ;
            RECT 1.825 0.745 2.015 0.935 ;
            RECT 1.825 4.105 2.015 4.295 ;
            RECT 2.785 0.745 2.975 0.935 ;
            RECT 2.785 1.585 2.975 1.775 ;
            RECT 2.785 4.105 2.975 4.295 ;
            RECT 6.145 1.165 6.335 1.355 ;
            RECT 6.145 2.005 6.335 2.195 ;
            RECT 6.145 4.945 6.335 5.135 ;
            RECT 7.585 2.845 7.775 3.035 ;
            RECT 7.585 4.525 7.775 4.715 ;
            RECT 8.545 0.745 8.735 0.935 ;
            RECT 8.545 1.585 8.735 1.775 ;
            RECT 9.985 0.745 10.175 0.935 ;
            RECT 9.985 3.265 10.175 3.455 ;
            RECT 9.985 4.945 10.175 5.135 ;
            RECT 11.905 1.165 12.095 1.355 ;
            RECT 11.905 4.105 12.095 4.295 ;
            RECT 12.385 0.745 12.575 0.935 ;
            RECT 12.385 1.585 12.575 1.775 ;
            RECT 13.345 1.165 13.535 1.355 ;
            RECT 13.345 4.105 13.535 4.295 ;
            RECT 14.305 0.745 14.495 0.935 ;
            RECT 14.305 4.525 14.495 4.715 ;
            RECT 15.745 0.745 15.935 0.935 ;
            RECT 15.745 2.845 15.935 3.035 ;
            RECT 18.625 1.165 18.815 1.355 ;
            RECT 18.625 4.525 18.815 4.715 ;
            RECT 19.585 1.585 19.775 1.775 ;
            RECT 19.585 4.525 19.775 4.715 ;
            RECT 22.945 1.585 23.135 1.775 ;
            RECT 22.945 4.525 23.135 4.715 ;
            RECT 23.905 1.585 24.095 1.775 ;
            RECT 23.905 4.525 24.095 4.715 ;
    END
END hvstahl
END LIBRARY


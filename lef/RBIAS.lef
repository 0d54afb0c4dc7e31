# Written by uvtau/lef.py from the cell layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO RBIAS
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN RBIAS 0 0 ;
  SIZE 98.88 BY 26.46 ;
  SYMMETRY X Y ;
  SITE uvtau_hv ;
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.89 98.88 2.31 ;
    END
  END VBN
  PIN VBP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.73 98.88 3.15 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 25.46 98.88 27.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 98.88 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.1 1 1.4 5.65 ;
      RECT 3.46 1 3.76 5.65 ;
      RECT 5.82 1 6.12 5.65 ;
      RECT 8.89 1 9.19 5.65 ;
      RECT 11.25 1 11.55 5.65 ;
      RECT 13.61 1 13.91 5.65 ;
      RECT 16.09 1 16.39 5.65 ;
      RECT 18.45 1 18.75 5.65 ;
      RECT 20.81 1 21.11 5.65 ;
      RECT 21.71 1 22.01 5.65 ;
      RECT 23.8 1 24.1 18.06 ;
      RECT 28.56 1 28.86 10.4 ;
      RECT 33.32 1 33.62 10.4 ;
      RECT 38.08 1 38.38 10.4 ;
      RECT 42.84 1 43.14 10.4 ;
      RECT 47.6 1 47.9 10.4 ;
      RECT 52.36 1 52.66 10.4 ;
      RECT 57.12 1 57.42 10.4 ;
      RECT 60.4 1 60.7 10.4 ;
      RECT 65.16 1 65.46 10.4 ;
      RECT 69.92 1 70.22 10.4 ;
      RECT 74.68 1 74.98 10.4 ;
      RECT 79.44 1 79.74 10.4 ;
      RECT 84.2 1 84.5 10.4 ;
      RECT 88.96 1 89.26 10.4 ;
      RECT 93.72 1 94.02 10.4 ;
      RECT 24.94 1.86 25.34 2.26 ;
      RECT 27.32 1.86 27.72 2.26 ;
      RECT 29.7 1.86 30.1 2.26 ;
      RECT 32.08 1.86 32.48 2.26 ;
      RECT 34.46 1.86 34.86 2.26 ;
      RECT 36.84 1.86 37.24 2.26 ;
      RECT 39.22 1.86 39.62 2.26 ;
      RECT 41.6 1.86 42 2.26 ;
      RECT 43.98 1.86 44.38 2.26 ;
      RECT 46.36 1.86 46.76 2.26 ;
      RECT 48.74 1.86 49.14 2.26 ;
      RECT 51.12 1.86 51.52 2.26 ;
      RECT 53.5 1.86 53.9 2.26 ;
      RECT 55.88 1.86 56.28 2.26 ;
      RECT 58.26 1.86 58.66 2.26 ;
      RECT 61.54 1.86 61.94 2.26 ;
      RECT 63.92 1.86 64.32 2.26 ;
      RECT 66.3 1.86 66.7 2.26 ;
      RECT 68.68 1.86 69.08 2.26 ;
      RECT 71.06 1.86 71.46 2.26 ;
      RECT 73.44 1.86 73.84 2.26 ;
      RECT 75.82 1.86 76.22 2.26 ;
      RECT 78.2 1.86 78.6 2.26 ;
      RECT 80.58 1.86 80.98 2.26 ;
      RECT 82.96 1.86 83.36 2.26 ;
      RECT 85.34 1.86 85.74 2.26 ;
      RECT 87.72 1.86 88.12 2.26 ;
      RECT 90.1 1.86 90.5 2.26 ;
      RECT 92.48 1.86 92.88 2.26 ;
      RECT 94.86 1.86 95.26 2.26 ;
      RECT 1.64 1.9 2.04 2.3 ;
      RECT 2.82 1.9 3.22 2.3 ;
      RECT 4 1.9 4.4 2.3 ;
      RECT 5.18 1.9 5.58 2.3 ;
      RECT 6.36 1.9 6.76 2.3 ;
      RECT 9.43 1.9 9.83 2.3 ;
      RECT 10.61 1.9 11.01 2.3 ;
      RECT 11.79 1.9 12.19 2.3 ;
      RECT 12.97 1.9 13.37 2.3 ;
      RECT 16.63 1.9 17.03 2.3 ;
      RECT 17.81 1.9 18.21 2.3 ;
      RECT 18.99 1.9 19.39 2.3 ;
      RECT 20.17 1.9 20.57 2.3 ;
      RECT 22.25 1.9 22.65 2.3 ;
      RECT 26.25 2.4 26.41 6.1 ;
      RECT 31.01 2.4 31.17 6.1 ;
      RECT 35.77 2.4 35.93 6.1 ;
      RECT 40.53 2.4 40.69 6.1 ;
      RECT 45.29 2.4 45.45 6.1 ;
      RECT 50.05 2.4 50.21 6.1 ;
      RECT 54.81 2.4 54.97 6.1 ;
      RECT 59.57 2.4 59.73 6.1 ;
      RECT 62.85 2.4 63.01 2.73 ;
      RECT 67.61 2.4 67.77 2.73 ;
      RECT 72.37 2.4 72.53 2.73 ;
      RECT 77.13 2.4 77.29 2.73 ;
      RECT 81.89 2.4 82.05 2.73 ;
      RECT 86.65 2.4 86.81 2.73 ;
      RECT 91.41 2.4 91.57 2.73 ;
      RECT 96.17 2.4 96.33 2.73 ;
      RECT 2.28 2.45 2.58 6.75 ;
      RECT 4.64 2.45 4.94 6.75 ;
      RECT 7 2.45 7.3 6.75 ;
      RECT 10.07 2.45 10.37 6.75 ;
      RECT 12.43 2.45 12.73 6.75 ;
      RECT 17.27 2.45 17.57 6.75 ;
      RECT 19.63 2.45 19.93 6.75 ;
      RECT 22.89 2.45 23.19 6.75 ;
      RECT 62.73 2.73 63.13 3.15 ;
      RECT 67.49 2.73 67.89 3.15 ;
      RECT 72.25 2.73 72.65 3.15 ;
      RECT 77.01 2.73 77.41 3.15 ;
      RECT 81.77 2.73 82.17 3.15 ;
      RECT 86.53 2.73 86.93 3.15 ;
      RECT 91.29 2.73 91.69 3.15 ;
      RECT 96.05 2.73 96.45 3.15 ;
      RECT 62.85 3.15 63.01 10.4 ;
      RECT 67.61 3.15 67.77 10.4 ;
      RECT 72.37 3.15 72.53 10.4 ;
      RECT 77.13 3.15 77.29 10.4 ;
      RECT 81.89 3.15 82.05 10.4 ;
      RECT 86.65 3.15 86.81 10.4 ;
      RECT 91.41 3.15 91.57 10.4 ;
      RECT 96.17 3.15 96.33 10.4 ;
      RECT 26.18 6.1 26.48 6.7 ;
      RECT 30.94 6.1 31.24 6.7 ;
      RECT 35.7 6.1 36 6.7 ;
      RECT 40.46 6.1 40.76 6.7 ;
      RECT 45.22 6.1 45.52 6.7 ;
      RECT 49.98 6.1 50.28 6.7 ;
      RECT 54.74 6.1 55.04 6.7 ;
      RECT 59.5 6.1 59.8 6.7 ;
      RECT 26.25 6.7 26.41 10.4 ;
      RECT 31.01 6.7 31.17 10.4 ;
      RECT 35.77 6.7 35.93 10.4 ;
      RECT 40.53 6.7 40.69 10.4 ;
      RECT 45.29 6.7 45.45 10.4 ;
      RECT 50.05 6.7 50.21 10.4 ;
      RECT 54.81 6.7 54.97 10.4 ;
      RECT 59.57 6.7 59.73 10.4 ;
      RECT 47.11 11.06 64.03 11.43 ;
      RECT 67.05 11.06 69.69 11.43 ;
      RECT 72.71 11.06 75.35 11.43 ;
      RECT 78.37 11.06 95.29 11.43 ;
      RECT 32.47 11.1 32.63 15.35 ;
      RECT 33.85 11.1 34.01 11.35 ;
      RECT 35.23 11.1 35.39 15.35 ;
      RECT 36.61 11.1 36.77 11.35 ;
      RECT 37.99 11.1 38.15 15.35 ;
      RECT 38.89 11.1 39.05 15.35 ;
      RECT 40.27 11.1 40.43 11.35 ;
      RECT 41.65 11.1 41.81 15.35 ;
      RECT 43.03 11.1 43.19 11.35 ;
      RECT 44.41 11.1 44.57 15.35 ;
      RECT 33.78 11.35 34.08 11.85 ;
      RECT 36.54 11.35 36.84 11.85 ;
      RECT 40.2 11.35 40.5 11.85 ;
      RECT 42.96 11.35 43.26 11.85 ;
      RECT 45.9 11.64 46.2 24.3 ;
      RECT 48.35 11.64 48.51 17 ;
      RECT 50.66 11.64 50.96 24.3 ;
      RECT 53.11 11.64 53.27 17 ;
      RECT 55.42 11.64 55.72 24.3 ;
      RECT 57.87 11.64 58.03 17 ;
      RECT 60.18 11.64 60.48 24.3 ;
      RECT 62.63 11.64 62.79 17 ;
      RECT 64.94 11.64 65.24 24.3 ;
      RECT 65.84 11.64 66.14 24.3 ;
      RECT 68.29 11.64 68.45 23.64 ;
      RECT 70.6 11.64 70.9 24.3 ;
      RECT 71.5 11.64 71.8 24.3 ;
      RECT 73.95 11.64 74.11 23.64 ;
      RECT 76.26 11.64 76.56 24.3 ;
      RECT 77.16 11.64 77.46 24.3 ;
      RECT 79.61 11.64 79.77 17 ;
      RECT 81.92 11.64 82.22 24.3 ;
      RECT 84.37 11.64 84.53 17 ;
      RECT 86.68 11.64 86.98 24.3 ;
      RECT 89.13 11.64 89.29 17 ;
      RECT 91.44 11.64 91.74 24.3 ;
      RECT 93.89 11.64 94.05 17 ;
      RECT 96.2 11.64 96.5 24.3 ;
      RECT 33.85 11.85 34.01 16.1 ;
      RECT 36.61 11.85 36.77 16.1 ;
      RECT 40.27 11.85 40.43 16.1 ;
      RECT 43.03 11.85 43.19 16.1 ;
      RECT 68.22 11.9 68.29 12.5 ;
      RECT 68.45 11.9 68.52 12.5 ;
      RECT 73.88 11.9 73.95 12.5 ;
      RECT 74.11 11.9 74.18 12.5 ;
      RECT 5.35 13.96 5.65 14.36 ;
      RECT 17.15 13.96 17.45 14.36 ;
      RECT 3.225 14.04 5.35 14.28 ;
      RECT 10.425 14.04 13.6 14.28 ;
      RECT 17.45 14.04 19.575 14.28 ;
      RECT 12.65 14.28 13.6 25.46 ;
      RECT 3.85 14.515 4.55 16.07 ;
      RECT 11.05 14.515 11.75 16.07 ;
      RECT 18.25 14.515 18.95 16.07 ;
      RECT 27.78 15.06 30.68 15.43 ;
      RECT 32.4 15.35 32.7 15.85 ;
      RECT 35.16 15.35 35.46 15.85 ;
      RECT 37.92 15.35 38.22 15.85 ;
      RECT 38.82 15.35 39.12 15.85 ;
      RECT 41.58 15.35 41.88 15.85 ;
      RECT 44.34 15.35 44.64 15.85 ;
      RECT 27.32 15.64 27.62 24.3 ;
      RECT 28.2 15.64 28.5 23.64 ;
      RECT 29.08 15.64 29.38 24.3 ;
      RECT 29.96 15.64 30.26 23.64 ;
      RECT 30.84 15.64 31.14 24.3 ;
      RECT 32.47 15.85 32.63 16.1 ;
      RECT 35.23 15.85 35.39 16.1 ;
      RECT 37.99 15.85 38.15 16.1 ;
      RECT 38.89 15.85 39.05 16.1 ;
      RECT 41.65 15.85 41.81 16.1 ;
      RECT 44.41 15.85 44.57 16.1 ;
      RECT 3.275 16.31 5.125 21.88 ;
      RECT 10.475 16.31 12.65 17.21 ;
      RECT 17.675 16.31 19.525 21.88 ;
      RECT 33.11 16.31 37.51 16.68 ;
      RECT 39.53 16.31 43.93 16.68 ;
      RECT 48.28 17 48.58 17.6 ;
      RECT 53.04 17 53.34 17.6 ;
      RECT 57.8 17 58.1 17.6 ;
      RECT 62.56 17 62.86 17.6 ;
      RECT 79.54 17 79.84 17.6 ;
      RECT 84.3 17 84.6 17.6 ;
      RECT 89.06 17 89.36 17.6 ;
      RECT 93.82 17 94.12 17.6 ;
      RECT 48.35 17.6 48.51 23.64 ;
      RECT 53.11 17.6 53.27 23.64 ;
      RECT 57.87 17.6 58.03 23.64 ;
      RECT 62.63 17.6 62.79 23.64 ;
      RECT 79.61 17.6 79.77 23.64 ;
      RECT 84.37 17.6 84.53 23.64 ;
      RECT 89.13 17.6 89.29 23.64 ;
      RECT 93.89 17.6 94.05 23.64 ;
      RECT 23.36 18.06 26.26 18.43 ;
      RECT 22.9 18.64 23.2 23.64 ;
      RECT 23.78 18.64 24.08 23.64 ;
      RECT 24.66 18.64 24.96 23.64 ;
      RECT 25.54 18.64 25.84 23.64 ;
      RECT 26.42 18.64 26.72 23.64 ;
      RECT 13.855 19.92 14.155 21.88 ;
      RECT 22.28 24.3 97.12 24.48 ;
      RECT 1.08 24.48 1.92 25.46 ;
      RECT 10.67 24.48 11.51 25.46 ;
      RECT 20.255 24.48 21.095 25.46 ;
      RECT 22.28 24.48 97.8 25.46 ;
    LAYER Metal2 ;
      RECT 73 0.25 75 1.05 ;
      RECT 24.94 1.86 95.26 2.26 ;
      RECT 1.64 1.9 2.04 2.3 ;
      RECT 2.82 1.9 3.22 2.3 ;
      RECT 4 1.9 4.4 2.3 ;
      RECT 5.18 1.9 5.58 2.3 ;
      RECT 6.36 1.9 6.76 2.3 ;
      RECT 9.43 1.9 9.83 2.3 ;
      RECT 10.61 1.9 11.01 2.3 ;
      RECT 11.79 1.9 12.19 2.3 ;
      RECT 12.97 1.9 13.37 2.3 ;
      RECT 16.63 1.9 17.03 2.3 ;
      RECT 17.81 1.9 18.21 2.3 ;
      RECT 18.99 1.9 19.39 2.3 ;
      RECT 20.17 1.9 20.57 2.3 ;
      RECT 22.25 1.9 22.65 2.3 ;
      RECT 58.26 2.26 58.66 6.1 ;
      RECT 62.73 2.73 63.13 3.15 ;
      RECT 67.49 2.73 67.89 3.15 ;
      RECT 72.25 2.73 72.65 3.15 ;
      RECT 77.01 2.73 77.41 3.15 ;
      RECT 81.77 2.73 82.17 3.15 ;
      RECT 86.53 2.73 86.93 3.15 ;
      RECT 91.29 2.73 91.69 3.15 ;
      RECT 96.05 2.73 96.45 3.15 ;
      RECT 2.28 5.95 7.3 6.75 ;
      RECT 10.07 5.95 12.73 6.75 ;
      RECT 17.27 5.95 19.93 6.75 ;
      RECT 22.89 5.95 23.19 10.8 ;
      RECT 26.18 6.1 59.8 6.7 ;
      RECT 11 6.75 11.8 13.25 ;
      RECT 23.19 10.5 32.25 10.8 ;
      RECT 36.54 10.5 72.64 10.8 ;
      RECT 72.64 10.5 73.04 11.1 ;
      RECT 31.95 10.8 32.25 15.85 ;
      RECT 36.54 10.8 36.84 11.85 ;
      RECT 47.04 11.1 66.98 11.35 ;
      RECT 66.98 11.1 69.76 12.5 ;
      RECT 72.64 11.1 75.42 12.5 ;
      RECT 75.42 11.1 95.36 11.5 ;
      RECT 33.78 11.35 36.54 11.85 ;
      RECT 40.2 11.35 66.98 11.5 ;
      RECT 40.2 11.5 48.05 11.85 ;
      RECT 5.35 13.25 17.15 13.65 ;
      RECT 17.15 13.25 17.45 14.36 ;
      RECT 5.35 13.65 5.65 14.36 ;
      RECT 11 13.65 11.8 14.515 ;
      RECT 3.275 14.515 5.125 16.07 ;
      RECT 10.475 14.515 12.325 16.07 ;
      RECT 17.675 14.515 19.525 16.07 ;
      RECT 27.78 14.99 30.68 15.5 ;
      RECT 32.25 15.35 44.64 15.85 ;
      RECT 33.11 16.24 37.51 16.75 ;
      RECT 39.53 16.24 43.93 16.75 ;
      RECT 18.3 17 18.9 17.4 ;
      RECT 48.28 17 62.86 17.6 ;
      RECT 79.54 17 94.12 17.6 ;
      RECT 3.9 17.7 4.5 18.1 ;
      RECT 22.9 19 30.26 19.7 ;
      RECT 13.855 20.2 14.155 22.6 ;
      RECT 14.155 22 25.84 22.6 ;
    LAYER Metal3 ;
      RECT 73 0.25 75 1.05 ;
      RECT 28.93 3.15 29.53 15.5 ;
      RECT 85.7 3.15 86.3 17.6 ;
      RECT 94.2 3.15 95.9 5.25 ;
      RECT 3.8 5.95 4.6 15.97 ;
      RECT 18.2 5.95 19 15.97 ;
      RECT 51.7 6.1 52.3 17.6 ;
      RECT 35.11 16.24 35.51 17.35 ;
      RECT 41.53 16.24 41.93 18.05 ;
      RECT 18.3 17 18.9 17.05 ;
      RECT 18.3 17.05 18.9 17.4 ;
      RECT 18.9 17.05 35.11 17.35 ;
      RECT 3.9 17.7 4.5 17.75 ;
      RECT 3.9 17.75 4.5 18.1 ;
      RECT 4.5 17.75 41.53 18.05 ;
    LAYER Metal4 ;
      RECT 73 0.25 75 1.05 ;
      RECT 94.2 3.45 95.9 5.25 ;
    LAYER Metal5 ;
      RECT 73 0.25 75 2.3 ;
      RECT 72.4 2.3 93.6 23.5 ;
      RECT 94.2 3.45 95.9 5.25 ;
    LAYER TopMetal1 ;
      RECT 73.55 3.45 96.15 5.25 ;
      RECT 73.55 5.25 92.45 22.35 ;
  END
END RBIAS

END LIBRARY

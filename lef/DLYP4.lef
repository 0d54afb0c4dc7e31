# Written by uvtau/lef.py from the cell layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DLYP4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DLYP4 0 0 ;
  SIZE 95.52 BY 26.46 ;
  SYMMETRY X Y ;
  SITE uvtau_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 37.29 12.6 37.59 14.37 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 57.93 12.6 58.23 14.37 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.76 10.75 32.76 14.215 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.76 10.75 63.76 14.215 ;
    END
  END YN
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 43.53 22.17 43.83 23.65 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 64.17 22.17 64.47 23.65 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.29 22.17 25.59 23.65 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.45 22.17 33.75 23.65 ;
    END
  END D3
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.89 95.52 2.31 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.73 95.52 3.15 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 25.46 95.52 27.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1 95.52 1 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 15.73 1 16.03 5.65 ;
      RECT 18.09 1 18.39 5.65 ;
      RECT 20.45 1 20.75 5.65 ;
      RECT 22.81 1 23.11 5.65 ;
      RECT 25.17 1 25.47 5.65 ;
      RECT 27.53 1 27.83 5.65 ;
      RECT 29.89 1 30.19 5.65 ;
      RECT 32.25 1 32.55 5.65 ;
      RECT 34.61 1 34.91 5.65 ;
      RECT 36.97 1 37.27 5.65 ;
      RECT 39.33 1 39.63 5.65 ;
      RECT 41.69 1 41.99 5.65 ;
      RECT 44.05 1 44.35 5.65 ;
      RECT 46.41 1 46.71 5.65 ;
      RECT 48.77 1 49.07 5.65 ;
      RECT 51.13 1 51.43 5.65 ;
      RECT 53.11 1 53.41 5.65 ;
      RECT 55.47 1 55.77 5.65 ;
      RECT 57.83 1 58.13 5.65 ;
      RECT 60.19 1 60.49 5.65 ;
      RECT 62.55 1 62.85 5.65 ;
      RECT 64.91 1 65.21 5.65 ;
      RECT 67.27 1 67.57 5.65 ;
      RECT 69.63 1 69.93 5.65 ;
      RECT 71.99 1 72.29 5.65 ;
      RECT 74.35 1 74.65 5.65 ;
      RECT 76.71 1 77.01 5.65 ;
      RECT 79.07 1 79.37 5.65 ;
      RECT 81.43 1 81.73 5.65 ;
      RECT 15.09 1.9 15.49 2.3 ;
      RECT 16.27 1.9 16.67 2.3 ;
      RECT 17.45 1.9 17.85 2.3 ;
      RECT 18.63 1.9 19.03 2.3 ;
      RECT 19.81 1.9 20.21 2.3 ;
      RECT 20.99 1.9 21.39 2.3 ;
      RECT 22.17 1.9 22.57 2.3 ;
      RECT 23.35 1.9 23.75 2.3 ;
      RECT 24.53 1.9 24.93 2.3 ;
      RECT 25.71 1.9 26.11 2.3 ;
      RECT 26.89 1.9 27.29 2.3 ;
      RECT 28.07 1.9 28.47 2.3 ;
      RECT 29.25 1.9 29.65 2.3 ;
      RECT 30.43 1.9 30.83 2.3 ;
      RECT 31.61 1.9 32.01 2.3 ;
      RECT 32.79 1.9 33.19 2.3 ;
      RECT 33.97 1.9 34.37 2.3 ;
      RECT 35.15 1.9 35.55 2.3 ;
      RECT 36.33 1.9 36.73 2.3 ;
      RECT 37.51 1.9 37.91 2.3 ;
      RECT 38.69 1.9 39.09 2.3 ;
      RECT 39.87 1.9 40.27 2.3 ;
      RECT 41.05 1.9 41.45 2.3 ;
      RECT 42.23 1.9 42.63 2.3 ;
      RECT 43.41 1.9 43.81 2.3 ;
      RECT 44.59 1.9 44.99 2.3 ;
      RECT 45.77 1.9 46.17 2.3 ;
      RECT 46.95 1.9 47.35 2.3 ;
      RECT 48.13 1.9 48.53 2.3 ;
      RECT 49.31 1.9 49.71 2.3 ;
      RECT 50.49 1.9 50.89 2.3 ;
      RECT 52.47 1.9 52.87 2.3 ;
      RECT 53.65 1.9 54.05 2.3 ;
      RECT 54.83 1.9 55.23 2.3 ;
      RECT 56.01 1.9 56.41 2.3 ;
      RECT 57.19 1.9 57.59 2.3 ;
      RECT 58.37 1.9 58.77 2.3 ;
      RECT 59.55 1.9 59.95 2.3 ;
      RECT 60.73 1.9 61.13 2.3 ;
      RECT 61.91 1.9 62.31 2.3 ;
      RECT 63.09 1.9 63.49 2.3 ;
      RECT 64.27 1.9 64.67 2.3 ;
      RECT 65.45 1.9 65.85 2.3 ;
      RECT 66.63 1.9 67.03 2.3 ;
      RECT 67.81 1.9 68.21 2.3 ;
      RECT 68.99 1.9 69.39 2.3 ;
      RECT 70.17 1.9 70.57 2.3 ;
      RECT 71.35 1.9 71.75 2.3 ;
      RECT 72.53 1.9 72.93 2.3 ;
      RECT 73.71 1.9 74.11 2.3 ;
      RECT 74.89 1.9 75.29 2.3 ;
      RECT 76.07 1.9 76.47 2.3 ;
      RECT 77.25 1.9 77.65 2.3 ;
      RECT 78.43 1.9 78.83 2.3 ;
      RECT 79.61 1.9 80.01 2.3 ;
      RECT 80.79 1.9 81.19 2.3 ;
      RECT 81.97 1.9 82.37 2.3 ;
      RECT 14.55 2.45 14.85 5.65 ;
      RECT 16.91 2.45 17.21 5.65 ;
      RECT 19.27 2.45 19.57 5.65 ;
      RECT 21.63 2.45 21.93 5.65 ;
      RECT 23.99 2.45 24.29 5.65 ;
      RECT 26.35 2.45 26.65 5.65 ;
      RECT 28.71 2.45 29.01 5.65 ;
      RECT 31.07 2.45 31.37 5.65 ;
      RECT 33.43 2.45 33.73 5.65 ;
      RECT 35.79 2.45 36.09 5.65 ;
      RECT 38.15 2.45 38.45 5.65 ;
      RECT 40.51 2.45 40.81 5.65 ;
      RECT 42.87 2.45 43.17 5.65 ;
      RECT 45.23 2.45 45.53 5.65 ;
      RECT 47.59 2.45 47.89 5.65 ;
      RECT 49.95 2.45 50.25 5.65 ;
      RECT 51.93 2.45 52.23 5.65 ;
      RECT 54.29 2.45 54.59 5.65 ;
      RECT 56.65 2.45 56.95 5.65 ;
      RECT 59.01 2.45 59.31 5.65 ;
      RECT 61.37 2.45 61.67 5.65 ;
      RECT 63.73 2.45 64.03 5.65 ;
      RECT 66.09 2.45 66.39 5.65 ;
      RECT 68.45 2.45 68.75 5.65 ;
      RECT 70.81 2.45 71.11 5.65 ;
      RECT 73.17 2.45 73.47 5.65 ;
      RECT 75.53 2.45 75.83 5.65 ;
      RECT 77.89 2.45 78.19 5.65 ;
      RECT 80.25 2.45 80.55 5.65 ;
      RECT 82.61 2.45 82.91 5.65 ;
      RECT 2.55 6.27 4.51 6.57 ;
      RECT 7.63 6.27 11.59 6.57 ;
      RECT 16.81 6.27 18.77 6.57 ;
      RECT 20.75 6.27 21.71 6.57 ;
      RECT 23.12 6.27 23.58 6.57 ;
      RECT 71.94 6.27 72.4 6.57 ;
      RECT 73.81 6.27 74.77 6.57 ;
      RECT 76.75 6.27 78.71 6.57 ;
      RECT 83.93 6.27 87.89 6.57 ;
      RECT 91.01 6.27 92.97 6.57 ;
      RECT 29.55 6.95 29.89 10.95 ;
      RECT 30.53 6.95 30.87 10.95 ;
      RECT 31.51 6.95 31.85 10.95 ;
      RECT 32.49 6.95 32.83 10.95 ;
      RECT 33.47 6.95 33.81 10.95 ;
      RECT 34.45 6.95 34.79 10.95 ;
      RECT 35.43 6.95 35.77 10.95 ;
      RECT 36.41 6.95 36.75 10.95 ;
      RECT 43.27 6.95 43.61 10.95 ;
      RECT 44.25 6.95 44.59 10.95 ;
      RECT 45.23 6.95 45.57 10.95 ;
      RECT 46.21 6.95 46.55 10.95 ;
      RECT 47.19 6.95 47.53 10.95 ;
      RECT 48.17 6.95 48.51 10.95 ;
      RECT 49.15 6.95 49.49 10.95 ;
      RECT 50.13 6.95 50.47 10.95 ;
      RECT 58.77 6.95 59.11 10.95 ;
      RECT 59.75 6.95 60.09 10.95 ;
      RECT 60.73 6.95 61.07 10.95 ;
      RECT 61.71 6.95 62.05 10.95 ;
      RECT 62.69 6.95 63.03 10.95 ;
      RECT 63.67 6.95 64.01 10.95 ;
      RECT 64.65 6.95 64.99 10.95 ;
      RECT 65.63 6.95 65.97 10.95 ;
      RECT 27.77 8.95 28.11 10.95 ;
      RECT 28.75 8.95 29.09 10.95 ;
      RECT 50.93 8.95 51.27 10.95 ;
      RECT 51.91 8.95 52.25 10.95 ;
      RECT 66.43 8.95 66.77 10.95 ;
      RECT 67.41 8.95 67.75 10.95 ;
      RECT 2.53 10.33 4.53 10.63 ;
      RECT 6.85 10.33 12.13 10.63 ;
      RECT 12.13 10.33 12.37 16.2 ;
      RECT 16.79 10.33 18.79 10.63 ;
      RECT 20.73 10.33 21.73 10.63 ;
      RECT 23.1 10.33 23.91 10.63 ;
      RECT 71.61 10.33 72.42 10.63 ;
      RECT 73.79 10.33 74.79 10.63 ;
      RECT 76.73 10.33 78.73 10.63 ;
      RECT 83.15 10.33 88.43 10.63 ;
      RECT 88.43 10.33 88.67 16.2 ;
      RECT 90.99 10.33 92.99 10.63 ;
      RECT 2.53 10.63 2.77 16.2 ;
      RECT 4.29 10.63 4.53 16.2 ;
      RECT 6.85 10.63 7.09 16.2 ;
      RECT 8.61 10.63 8.85 16.2 ;
      RECT 10.37 10.63 10.61 16.2 ;
      RECT 16.79 10.63 17.03 16.2 ;
      RECT 18.55 10.63 18.79 16.2 ;
      RECT 21.11 10.63 21.35 16.2 ;
      RECT 23.67 10.63 23.91 16.2 ;
      RECT 71.61 10.63 71.85 16.2 ;
      RECT 74.17 10.63 74.41 16.2 ;
      RECT 76.73 10.63 76.97 16.2 ;
      RECT 78.49 10.63 78.73 16.2 ;
      RECT 83.15 10.63 83.39 16.2 ;
      RECT 84.91 10.63 85.15 16.2 ;
      RECT 86.67 10.63 86.91 16.2 ;
      RECT 90.99 10.63 91.23 16.2 ;
      RECT 92.75 10.63 92.99 16.2 ;
      RECT 2.08 10.85 2.34 11.21 ;
      RECT 2.96 10.85 3.22 11.21 ;
      RECT 3.84 10.85 4.1 11.21 ;
      RECT 4.72 10.85 4.98 11.21 ;
      RECT 6.4 10.85 6.66 11.21 ;
      RECT 7.28 10.85 7.54 11.21 ;
      RECT 8.16 10.85 8.42 11.21 ;
      RECT 9.04 10.85 9.3 11.21 ;
      RECT 9.92 10.85 10.18 11.21 ;
      RECT 10.8 10.85 11.06 11.21 ;
      RECT 11.68 10.85 11.94 11.21 ;
      RECT 12.56 10.85 12.82 11.21 ;
      RECT 16.34 10.85 16.6 11.21 ;
      RECT 17.22 10.85 17.48 11.21 ;
      RECT 18.1 10.85 18.36 11.21 ;
      RECT 18.98 10.85 19.24 11.21 ;
      RECT 20.66 10.85 20.92 11.21 ;
      RECT 21.54 10.85 21.8 11.21 ;
      RECT 23.22 10.85 23.48 11.21 ;
      RECT 72.04 10.85 72.3 11.21 ;
      RECT 73.72 10.85 73.98 11.21 ;
      RECT 74.6 10.85 74.86 11.21 ;
      RECT 76.28 10.85 76.54 11.21 ;
      RECT 77.16 10.85 77.42 11.21 ;
      RECT 78.04 10.85 78.3 11.21 ;
      RECT 78.92 10.85 79.18 11.21 ;
      RECT 82.7 10.85 82.96 11.21 ;
      RECT 83.58 10.85 83.84 11.21 ;
      RECT 84.46 10.85 84.72 11.21 ;
      RECT 85.34 10.85 85.6 11.21 ;
      RECT 86.22 10.85 86.48 11.21 ;
      RECT 87.1 10.85 87.36 11.21 ;
      RECT 87.98 10.85 88.24 11.21 ;
      RECT 88.86 10.85 89.12 11.21 ;
      RECT 90.54 10.85 90.8 11.21 ;
      RECT 91.42 10.85 91.68 11.21 ;
      RECT 92.3 10.85 92.56 11.21 ;
      RECT 93.18 10.85 93.44 11.21 ;
      RECT 28.3 11.01 28.56 11.37 ;
      RECT 30.08 11.01 30.34 11.37 ;
      RECT 31.06 11.01 31.32 11.37 ;
      RECT 35.96 11.01 36.22 11.37 ;
      RECT 43.8 11.01 44.06 11.37 ;
      RECT 44.78 11.01 45.04 11.37 ;
      RECT 49.68 11.01 49.94 11.37 ;
      RECT 51.46 11.01 51.72 11.37 ;
      RECT 59.3 11.01 59.56 11.37 ;
      RECT 64.2 11.01 64.46 11.37 ;
      RECT 65.18 11.01 65.44 11.37 ;
      RECT 66.96 11.01 67.22 11.37 ;
      RECT 1.65 11.2 1.89 15.85 ;
      RECT 3.41 11.2 3.65 15.85 ;
      RECT 5.17 11.2 5.41 15.85 ;
      RECT 5.97 11.2 6.21 15.85 ;
      RECT 7.73 11.2 7.97 15.85 ;
      RECT 9.49 11.2 9.73 15.85 ;
      RECT 11.25 11.2 11.49 15.85 ;
      RECT 13.01 11.2 13.25 15.85 ;
      RECT 15.91 11.2 16.15 15.85 ;
      RECT 17.67 11.2 17.91 15.85 ;
      RECT 19.43 11.2 19.67 15.85 ;
      RECT 20.23 11.2 20.47 15.85 ;
      RECT 21.99 11.2 22.23 15.85 ;
      RECT 22.79 11.2 23.03 15.85 ;
      RECT 72.49 11.2 72.73 15.85 ;
      RECT 73.29 11.2 73.53 15.85 ;
      RECT 75.05 11.2 75.29 15.85 ;
      RECT 75.85 11.2 76.09 15.85 ;
      RECT 77.61 11.2 77.85 15.85 ;
      RECT 79.37 11.2 79.61 15.85 ;
      RECT 82.27 11.2 82.51 15.85 ;
      RECT 84.03 11.2 84.27 15.85 ;
      RECT 85.79 11.2 86.03 15.85 ;
      RECT 87.55 11.2 87.79 15.85 ;
      RECT 89.31 11.2 89.55 15.85 ;
      RECT 90.11 11.2 90.35 15.85 ;
      RECT 91.87 11.2 92.11 15.85 ;
      RECT 93.63 11.2 93.87 15.85 ;
      RECT 28.13 11.58 67.39 11.8 ;
      RECT 28.13 11.98 67.39 12.2 ;
      RECT 28.13 12.38 67.39 12.6 ;
      RECT 28.13 12.78 67.39 13 ;
      RECT 34.51 13.95 34.81 14.37 ;
      RECT 37.29 13.95 37.59 14.37 ;
      RECT 57.93 13.95 58.23 14.37 ;
      RECT 60.71 13.95 61.01 14.37 ;
      RECT 30.36 14.04 34.51 14.28 ;
      RECT 37.59 14.04 44.16 14.28 ;
      RECT 51.36 14.04 57.93 14.28 ;
      RECT 61.01 14.04 65.16 14.28 ;
      RECT 30.985 14.515 31.685 16.07 ;
      RECT 32.835 14.515 33.535 16.07 ;
      RECT 40.985 14.515 41.685 16.07 ;
      RECT 42.835 14.515 43.535 16.07 ;
      RECT 51.985 14.515 52.685 16.07 ;
      RECT 53.835 14.515 54.535 16.07 ;
      RECT 61.985 14.515 62.685 16.07 ;
      RECT 63.835 14.515 64.535 16.07 ;
      RECT 1.64 15.85 1.9 16.15 ;
      RECT 3.4 15.85 3.66 16.15 ;
      RECT 5.16 15.85 5.42 16.15 ;
      RECT 5.96 15.85 6.22 16.15 ;
      RECT 7.72 15.85 7.98 16.15 ;
      RECT 9.48 15.85 9.74 16.15 ;
      RECT 11.24 15.85 11.5 16.15 ;
      RECT 13 15.85 13.26 16.15 ;
      RECT 15.9 15.85 16.16 16.15 ;
      RECT 17.66 15.85 17.92 16.15 ;
      RECT 19.42 15.85 19.68 16.15 ;
      RECT 20.22 15.85 20.48 16.15 ;
      RECT 21.98 15.85 22.24 16.15 ;
      RECT 22.78 15.85 23.04 16.15 ;
      RECT 72.48 15.85 72.74 16.15 ;
      RECT 73.28 15.85 73.54 16.15 ;
      RECT 75.04 15.85 75.3 16.15 ;
      RECT 75.84 15.85 76.1 16.15 ;
      RECT 77.6 15.85 77.86 16.15 ;
      RECT 79.36 15.85 79.62 16.15 ;
      RECT 82.26 15.85 82.52 16.15 ;
      RECT 84.02 15.85 84.28 16.15 ;
      RECT 85.78 15.85 86.04 16.15 ;
      RECT 87.54 15.85 87.8 16.15 ;
      RECT 89.3 15.85 89.56 16.15 ;
      RECT 90.1 15.85 90.36 16.15 ;
      RECT 91.86 15.85 92.12 16.15 ;
      RECT 93.62 15.85 93.88 16.15 ;
      RECT 1.65 16.15 1.89 16.2 ;
      RECT 3.41 16.15 3.65 16.2 ;
      RECT 5.17 16.15 5.41 16.2 ;
      RECT 5.97 16.15 6.21 16.2 ;
      RECT 7.73 16.15 7.97 16.2 ;
      RECT 9.49 16.15 9.73 16.2 ;
      RECT 11.25 16.15 11.49 16.2 ;
      RECT 13.01 16.15 13.25 16.2 ;
      RECT 15.91 16.15 16.15 16.2 ;
      RECT 17.67 16.15 17.91 16.2 ;
      RECT 19.43 16.15 19.67 16.2 ;
      RECT 20.23 16.15 20.47 16.2 ;
      RECT 21.99 16.15 22.23 16.2 ;
      RECT 22.79 16.15 23.03 16.2 ;
      RECT 72.49 16.15 72.73 16.2 ;
      RECT 73.29 16.15 73.53 16.2 ;
      RECT 75.05 16.15 75.29 16.2 ;
      RECT 75.85 16.15 76.09 16.2 ;
      RECT 77.61 16.15 77.85 16.2 ;
      RECT 79.37 16.15 79.61 16.2 ;
      RECT 82.27 16.15 82.51 16.2 ;
      RECT 84.03 16.15 84.27 16.2 ;
      RECT 85.79 16.15 86.03 16.2 ;
      RECT 87.55 16.15 87.79 16.2 ;
      RECT 89.31 16.15 89.55 16.2 ;
      RECT 90.11 16.15 90.35 16.2 ;
      RECT 91.87 16.15 92.11 16.2 ;
      RECT 93.63 16.15 93.87 16.2 ;
      RECT 30.41 16.32 34.11 16.76 ;
      RECT 40.41 16.32 44.11 16.76 ;
      RECT 51.41 16.32 55.11 16.76 ;
      RECT 61.41 16.32 65.11 16.76 ;
      RECT 1.65 16.74 1.89 25.46 ;
      RECT 2.53 16.74 2.77 16.79 ;
      RECT 3.41 16.74 3.65 25.46 ;
      RECT 4.29 16.74 4.53 16.79 ;
      RECT 5.17 16.74 5.41 25.46 ;
      RECT 5.97 16.74 6.21 25.46 ;
      RECT 6.85 16.74 7.09 16.79 ;
      RECT 7.73 16.74 7.97 25.46 ;
      RECT 8.61 16.74 8.85 16.79 ;
      RECT 9.49 16.74 9.73 25.46 ;
      RECT 10.37 16.74 10.61 16.79 ;
      RECT 11.25 16.74 11.49 25.46 ;
      RECT 12.13 16.74 12.37 16.79 ;
      RECT 13.01 16.74 13.25 25.46 ;
      RECT 15.91 16.74 16.15 25.46 ;
      RECT 16.79 16.74 17.03 16.79 ;
      RECT 17.67 16.74 17.91 25.46 ;
      RECT 18.55 16.74 18.79 16.79 ;
      RECT 19.43 16.74 19.67 25.46 ;
      RECT 20.23 16.74 20.47 25.46 ;
      RECT 21.11 16.74 21.35 16.79 ;
      RECT 21.99 16.74 22.23 25.46 ;
      RECT 22.79 16.74 23.03 25.46 ;
      RECT 23.67 16.74 23.91 16.79 ;
      RECT 71.61 16.74 71.85 16.79 ;
      RECT 72.49 16.74 72.73 25.46 ;
      RECT 73.29 16.74 73.53 25.46 ;
      RECT 74.17 16.74 74.41 16.79 ;
      RECT 75.05 16.74 75.29 25.46 ;
      RECT 75.85 16.74 76.09 25.46 ;
      RECT 76.73 16.74 76.97 16.79 ;
      RECT 77.61 16.74 77.85 25.46 ;
      RECT 78.49 16.74 78.73 16.79 ;
      RECT 79.37 16.74 79.61 25.46 ;
      RECT 82.27 16.74 82.51 25.46 ;
      RECT 83.15 16.74 83.39 16.79 ;
      RECT 84.03 16.74 84.27 25.46 ;
      RECT 84.91 16.74 85.15 16.79 ;
      RECT 85.79 16.74 86.03 25.46 ;
      RECT 86.67 16.74 86.91 16.79 ;
      RECT 87.55 16.74 87.79 25.46 ;
      RECT 88.43 16.74 88.67 16.79 ;
      RECT 89.31 16.74 89.55 25.46 ;
      RECT 90.11 16.74 90.35 25.46 ;
      RECT 90.99 16.74 91.23 16.79 ;
      RECT 91.87 16.74 92.11 25.46 ;
      RECT 92.75 16.74 92.99 16.79 ;
      RECT 93.63 16.74 93.87 25.46 ;
      RECT 41.96 16.76 42.56 17.7 ;
      RECT 52.96 16.76 53.56 18.5 ;
      RECT 2.52 16.79 2.78 17.09 ;
      RECT 4.28 16.79 4.54 17.09 ;
      RECT 6.84 16.79 7.1 17.09 ;
      RECT 8.6 16.79 8.86 17.09 ;
      RECT 10.36 16.79 10.62 17.09 ;
      RECT 12.12 16.79 12.38 17.09 ;
      RECT 16.78 16.79 17.04 17.09 ;
      RECT 18.54 16.79 18.8 17.09 ;
      RECT 21.1 16.79 21.36 17.09 ;
      RECT 23.66 16.79 23.92 17.09 ;
      RECT 71.6 16.79 71.86 17.09 ;
      RECT 74.16 16.79 74.42 17.09 ;
      RECT 76.72 16.79 76.98 17.09 ;
      RECT 78.48 16.79 78.74 17.09 ;
      RECT 83.14 16.79 83.4 17.09 ;
      RECT 84.9 16.79 85.16 17.09 ;
      RECT 86.66 16.79 86.92 17.09 ;
      RECT 88.42 16.79 88.68 17.09 ;
      RECT 90.98 16.79 91.24 17.09 ;
      RECT 92.74 16.79 93 17.09 ;
      RECT 2.53 17.09 2.77 24.74 ;
      RECT 4.29 17.09 4.53 24.74 ;
      RECT 6.85 17.09 7.09 24.74 ;
      RECT 8.61 17.09 8.85 24.74 ;
      RECT 10.37 17.09 10.61 24.74 ;
      RECT 12.13 17.09 12.37 24.74 ;
      RECT 16.79 17.09 17.03 24.74 ;
      RECT 18.55 17.09 18.79 24.74 ;
      RECT 21.11 17.09 21.35 24.74 ;
      RECT 23.67 17.09 23.91 24.74 ;
      RECT 71.61 17.09 71.85 24.74 ;
      RECT 74.17 17.09 74.41 24.74 ;
      RECT 76.73 17.09 76.97 24.74 ;
      RECT 78.49 17.09 78.73 24.74 ;
      RECT 83.15 17.09 83.39 24.74 ;
      RECT 84.91 17.09 85.15 24.74 ;
      RECT 86.67 17.09 86.91 24.74 ;
      RECT 88.43 17.09 88.67 24.74 ;
      RECT 90.99 17.09 91.23 24.74 ;
      RECT 92.75 17.09 92.99 24.74 ;
      RECT 24.46 19.05 70.29 19.35 ;
      RECT 25.3 19.35 25.46 21.72 ;
      RECT 33.17 19.35 33.33 21.72 ;
      RECT 35.13 19.35 35.29 21.72 ;
      RECT 37.09 19.35 37.25 21.72 ;
      RECT 37.84 19.35 38 21.72 ;
      RECT 54.7 19.35 54.86 21.72 ;
      RECT 56.66 19.35 56.82 21.72 ;
      RECT 58.62 19.35 58.78 21.72 ;
      RECT 59.37 19.35 59.53 21.72 ;
      RECT 61.33 19.35 61.49 21.72 ;
      RECT 64.09 19.35 64.25 21.72 ;
      RECT 65.82 19.35 65.98 21.72 ;
      RECT 69.08 19.35 69.24 21.72 ;
      RECT 27.18 19.62 27.48 20.08 ;
      RECT 49.74 19.62 50.04 20.08 ;
      RECT 62.02 19.62 62.32 20.08 ;
      RECT 67.58 19.62 67.88 20.08 ;
      RECT 14.16 19.63 15 25.46 ;
      RECT 80.52 19.63 81.36 25.46 ;
      RECT 26.28 19.72 26.44 21.32 ;
      RECT 55.68 19.72 55.84 21.32 ;
      RECT 57.64 19.72 57.8 21.32 ;
      RECT 60.35 19.72 60.51 21.32 ;
      RECT 70.06 19.72 70.22 21.32 ;
      RECT 34.15 20.72 34.31 21.32 ;
      RECT 36.11 20.72 36.27 21.32 ;
      RECT 38.82 20.72 38.98 21.32 ;
      RECT 65.07 20.72 65.23 21.32 ;
      RECT 66.8 20.72 66.96 21.32 ;
      RECT 27.88 20.97 28.18 21.43 ;
      RECT 30.94 20.97 31.24 21.43 ;
      RECT 42.18 20.97 42.48 21.43 ;
      RECT 53.74 20.97 54.04 21.43 ;
      RECT 26.21 21.32 26.51 21.62 ;
      RECT 34.08 21.32 34.38 21.62 ;
      RECT 36.04 21.32 36.34 21.62 ;
      RECT 38.75 21.32 39.05 21.62 ;
      RECT 55.61 21.32 55.91 21.62 ;
      RECT 57.57 21.32 57.87 21.62 ;
      RECT 60.28 21.32 60.58 21.62 ;
      RECT 65 21.32 65.3 21.62 ;
      RECT 66.73 21.32 67.03 21.62 ;
      RECT 69.99 21.32 70.29 21.62 ;
      RECT 26.28 21.62 26.44 21.72 ;
      RECT 34.15 21.62 34.31 21.72 ;
      RECT 36.11 21.62 36.27 21.72 ;
      RECT 38.82 21.62 38.98 21.72 ;
      RECT 55.68 21.62 55.84 21.72 ;
      RECT 57.64 21.62 57.8 21.72 ;
      RECT 60.35 21.62 60.51 21.72 ;
      RECT 65.07 21.62 65.23 21.72 ;
      RECT 66.8 21.62 66.96 21.72 ;
      RECT 70.06 21.62 70.22 21.72 ;
      RECT 25.235 22.16 25.95 22.52 ;
      RECT 33.105 22.16 33.82 22.52 ;
      RECT 37.775 22.16 43.825 22.52 ;
      RECT 51.515 22.16 52.23 22.52 ;
      RECT 59.305 22.16 60.02 22.52 ;
      RECT 64.025 22.16 64.74 22.52 ;
      RECT 65.755 22.16 66.47 22.52 ;
      RECT 68.235 22.16 68.95 22.52 ;
      RECT 25.3 22.96 25.46 25.46 ;
      RECT 26.18 22.96 26.34 24.96 ;
      RECT 27.06 22.96 27.22 25.46 ;
      RECT 33.17 22.96 33.33 25.46 ;
      RECT 34.05 22.96 34.21 24.96 ;
      RECT 34.93 22.96 35.09 25.46 ;
      RECT 35.81 22.96 35.97 24.96 ;
      RECT 36.69 22.96 36.85 25.46 ;
      RECT 37.84 22.96 38 25.46 ;
      RECT 38.72 22.96 38.88 24.96 ;
      RECT 51.58 22.96 51.74 25.46 ;
      RECT 52.46 22.96 52.62 24.96 ;
      RECT 53.34 22.96 53.5 25.46 ;
      RECT 54.22 22.96 54.38 24.96 ;
      RECT 55.1 22.96 55.26 25.46 ;
      RECT 55.98 22.96 56.14 24.96 ;
      RECT 56.86 22.96 57.02 25.46 ;
      RECT 57.74 22.96 57.9 24.96 ;
      RECT 58.62 22.96 58.78 25.46 ;
      RECT 59.37 22.96 59.53 25.46 ;
      RECT 60.25 22.96 60.41 24.96 ;
      RECT 61.13 22.96 61.29 25.46 ;
      RECT 62.01 22.96 62.17 24.96 ;
      RECT 62.89 22.96 63.05 25.46 ;
      RECT 64.09 22.96 64.25 25.46 ;
      RECT 64.97 22.96 65.13 24.96 ;
      RECT 65.82 22.96 65.98 25.46 ;
      RECT 66.7 22.96 66.86 24.96 ;
      RECT 68.3 22.96 68.46 25.46 ;
      RECT 69.18 22.96 69.34 24.96 ;
      RECT 70.06 22.96 70.22 25.46 ;
      RECT 26.11 23.06 26.18 23.36 ;
      RECT 26.34 23.06 26.41 23.36 ;
      RECT 33.98 23.06 34.05 23.36 ;
      RECT 34.21 23.06 34.28 23.36 ;
      RECT 35.74 23.06 35.81 23.36 ;
      RECT 35.97 23.06 36.04 23.36 ;
      RECT 38.65 23.06 38.72 23.36 ;
      RECT 38.88 23.06 38.95 23.36 ;
      RECT 52.39 23.06 52.46 23.36 ;
      RECT 52.62 23.06 52.69 23.36 ;
      RECT 54.15 23.06 54.22 23.36 ;
      RECT 54.38 23.06 54.45 23.36 ;
      RECT 55.91 23.06 55.98 23.36 ;
      RECT 56.14 23.06 56.21 23.36 ;
      RECT 57.67 23.06 57.74 23.36 ;
      RECT 57.9 23.06 57.97 23.36 ;
      RECT 60.18 23.06 60.25 23.36 ;
      RECT 60.41 23.06 60.48 23.36 ;
      RECT 61.94 23.06 62.01 23.36 ;
      RECT 62.17 23.06 62.24 23.36 ;
      RECT 64.9 23.06 64.97 23.36 ;
      RECT 65.13 23.06 65.2 23.36 ;
      RECT 66.63 23.06 66.7 23.36 ;
      RECT 66.86 23.06 66.93 23.36 ;
      RECT 69.11 23.06 69.18 23.36 ;
      RECT 69.34 23.06 69.41 23.36 ;
      RECT 47.34 24.48 48.18 25.46 ;
      RECT 2.08 24.83 2.34 25.19 ;
      RECT 2.96 24.83 3.22 25.19 ;
      RECT 3.84 24.83 4.1 25.19 ;
      RECT 4.72 24.83 4.98 25.19 ;
      RECT 6.4 24.83 6.66 25.19 ;
      RECT 7.28 24.83 7.54 25.19 ;
      RECT 8.16 24.83 8.42 25.19 ;
      RECT 9.04 24.83 9.3 25.19 ;
      RECT 9.92 24.83 10.18 25.19 ;
      RECT 10.8 24.83 11.06 25.19 ;
      RECT 11.68 24.83 11.94 25.19 ;
      RECT 12.56 24.83 12.82 25.19 ;
      RECT 16.34 24.83 16.6 25.19 ;
      RECT 17.22 24.83 17.48 25.19 ;
      RECT 18.1 24.83 18.36 25.19 ;
      RECT 18.98 24.83 19.24 25.19 ;
      RECT 20.66 24.83 20.92 25.19 ;
      RECT 21.54 24.83 21.8 25.19 ;
      RECT 23.22 24.83 23.48 25.19 ;
      RECT 72.04 24.83 72.3 25.19 ;
      RECT 73.72 24.83 73.98 25.19 ;
      RECT 74.6 24.83 74.86 25.19 ;
      RECT 76.28 24.83 76.54 25.19 ;
      RECT 77.16 24.83 77.42 25.19 ;
      RECT 78.04 24.83 78.3 25.19 ;
      RECT 78.92 24.83 79.18 25.19 ;
      RECT 82.7 24.83 82.96 25.19 ;
      RECT 83.58 24.83 83.84 25.19 ;
      RECT 84.46 24.83 84.72 25.19 ;
      RECT 85.34 24.83 85.6 25.19 ;
      RECT 86.22 24.83 86.48 25.19 ;
      RECT 87.1 24.83 87.36 25.19 ;
      RECT 87.98 24.83 88.24 25.19 ;
      RECT 88.86 24.83 89.12 25.19 ;
      RECT 90.54 24.83 90.8 25.19 ;
      RECT 91.42 24.83 91.68 25.19 ;
      RECT 92.3 24.83 92.56 25.19 ;
      RECT 93.18 24.83 93.44 25.19 ;
    LAYER Metal2 ;
      RECT 1.05 0.2 1.35 10.88 ;
      RECT 94.17 0.2 94.47 10.88 ;
      RECT 15.09 1.9 15.49 2.3 ;
      RECT 16.27 1.9 16.67 2.3 ;
      RECT 17.45 1.9 17.85 2.3 ;
      RECT 18.63 1.9 19.03 2.3 ;
      RECT 19.81 1.9 20.21 2.3 ;
      RECT 20.99 1.9 21.39 2.3 ;
      RECT 22.17 1.9 22.57 2.3 ;
      RECT 23.35 1.9 23.75 2.3 ;
      RECT 24.53 1.9 24.93 2.3 ;
      RECT 25.71 1.9 26.11 2.3 ;
      RECT 26.89 1.9 27.29 2.3 ;
      RECT 28.07 1.9 28.47 2.3 ;
      RECT 29.25 1.9 29.65 2.3 ;
      RECT 30.43 1.9 30.83 2.3 ;
      RECT 31.61 1.9 32.01 2.3 ;
      RECT 32.79 1.9 33.19 2.3 ;
      RECT 33.97 1.9 34.37 2.3 ;
      RECT 35.15 1.9 35.55 2.3 ;
      RECT 36.33 1.9 36.73 2.3 ;
      RECT 37.51 1.9 37.91 2.3 ;
      RECT 38.69 1.9 39.09 2.3 ;
      RECT 39.87 1.9 40.27 2.3 ;
      RECT 41.05 1.9 41.45 2.3 ;
      RECT 42.23 1.9 42.63 2.3 ;
      RECT 43.41 1.9 43.81 2.3 ;
      RECT 44.59 1.9 44.99 2.3 ;
      RECT 45.77 1.9 46.17 2.3 ;
      RECT 46.95 1.9 47.35 2.3 ;
      RECT 48.13 1.9 48.53 2.3 ;
      RECT 49.31 1.9 49.71 2.3 ;
      RECT 50.49 1.9 50.89 2.3 ;
      RECT 52.47 1.9 52.87 2.3 ;
      RECT 53.65 1.9 54.05 2.3 ;
      RECT 54.83 1.9 55.23 2.3 ;
      RECT 56.01 1.9 56.41 2.3 ;
      RECT 57.19 1.9 57.59 2.3 ;
      RECT 58.37 1.9 58.77 2.3 ;
      RECT 59.55 1.9 59.95 2.3 ;
      RECT 60.73 1.9 61.13 2.3 ;
      RECT 61.91 1.9 62.31 2.3 ;
      RECT 63.09 1.9 63.49 2.3 ;
      RECT 64.27 1.9 64.67 2.3 ;
      RECT 65.45 1.9 65.85 2.3 ;
      RECT 66.63 1.9 67.03 2.3 ;
      RECT 67.81 1.9 68.21 2.3 ;
      RECT 68.99 1.9 69.39 2.3 ;
      RECT 70.17 1.9 70.57 2.3 ;
      RECT 71.35 1.9 71.75 2.3 ;
      RECT 72.53 1.9 72.93 2.3 ;
      RECT 73.71 1.9 74.11 2.3 ;
      RECT 74.89 1.9 75.29 2.3 ;
      RECT 76.07 1.9 76.47 2.3 ;
      RECT 77.25 1.9 77.65 2.3 ;
      RECT 78.43 1.9 78.83 2.3 ;
      RECT 79.61 1.9 80.01 2.3 ;
      RECT 80.79 1.9 81.19 2.3 ;
      RECT 81.97 1.9 82.37 2.3 ;
      RECT 21.53 3.45 29.97 3.83 ;
      RECT 45.15 3.45 50.35 3.83 ;
      RECT 59.67 3.45 68.85 3.83 ;
      RECT 14.55 4.035 14.85 4.635 ;
      RECT 51.93 4.035 52.23 4.635 ;
      RECT 82.61 4.035 82.91 4.635 ;
      RECT 23.89 4.04 31.93 4.42 ;
      RECT 38.05 4.04 49.57 4.42 ;
      RECT 63.59 4.04 73.57 4.42 ;
      RECT 28.61 4.63 36.19 5.01 ;
      RECT 52.51 4.63 59.41 5.01 ;
      RECT 65.55 4.63 75.93 5.01 ;
      RECT 16.81 5.22 38.51 5.6 ;
      RECT 43.19 5.22 54.69 5.6 ;
      RECT 57.01 5.22 80.65 5.6 ;
      RECT 2.43 5.84 41.56 6.8 ;
      RECT 53.96 5.84 93.09 6.8 ;
      RECT 29.57 7.05 29.87 7.65 ;
      RECT 31.53 7.05 31.83 7.65 ;
      RECT 33.49 7.05 33.79 7.65 ;
      RECT 35.45 7.05 35.75 7.65 ;
      RECT 43.29 7.05 43.59 7.65 ;
      RECT 45.25 7.05 45.55 7.65 ;
      RECT 47.21 7.05 47.51 7.65 ;
      RECT 49.17 7.05 49.47 7.65 ;
      RECT 59.77 7.05 60.07 7.65 ;
      RECT 61.73 7.05 62.03 7.65 ;
      RECT 63.69 7.05 63.99 7.65 ;
      RECT 65.65 7.05 65.95 7.65 ;
      RECT 27.79 9 28.09 9.5 ;
      RECT 51.93 9 52.23 9.5 ;
      RECT 67.43 9 67.73 9.5 ;
      RECT 28.72 9.75 38.46 10.75 ;
      RECT 41.56 9.75 53.96 10.75 ;
      RECT 57.06 9.75 66.8 10.75 ;
      RECT 41.76 10.75 42.76 14.515 ;
      RECT 52.76 10.75 53.76 14.515 ;
      RECT 1.05 10.88 5.44 11.18 ;
      RECT 5.94 10.88 13.28 11.18 ;
      RECT 15.88 10.88 19.7 11.18 ;
      RECT 20.2 10.88 22.26 11.18 ;
      RECT 22.76 10.88 23.94 11.18 ;
      RECT 71.58 10.88 72.76 11.18 ;
      RECT 73.26 10.88 75.32 11.18 ;
      RECT 75.82 10.88 79.64 11.18 ;
      RECT 82.24 10.88 89.58 11.18 ;
      RECT 90.08 10.88 94.47 11.18 ;
      RECT 28.285 11.04 28.575 11.85 ;
      RECT 30.065 11.04 30.355 12.25 ;
      RECT 31.045 11.04 31.335 12.65 ;
      RECT 35.945 11.04 36.235 13.05 ;
      RECT 43.785 11.04 44.075 12.25 ;
      RECT 44.765 11.04 45.055 12.65 ;
      RECT 49.665 11.04 49.955 13.05 ;
      RECT 51.445 11.04 51.735 11.85 ;
      RECT 59.285 11.04 59.575 13.05 ;
      RECT 64.185 11.04 64.475 12.65 ;
      RECT 65.165 11.04 65.455 12.25 ;
      RECT 66.945 11.04 67.235 11.85 ;
      RECT 48.37 11.48 48.65 20.2 ;
      RECT 47.87 11.88 48.15 20.7 ;
      RECT 47.37 12.28 47.65 21.2 ;
      RECT 46.87 12.68 47.15 21.7 ;
      RECT 34.51 13.95 34.81 18.5 ;
      RECT 60.71 13.95 61.01 17.7 ;
      RECT 31.76 14.215 32.76 14.515 ;
      RECT 62.76 14.215 63.76 14.515 ;
      RECT 30.41 14.515 34.11 16.07 ;
      RECT 40.41 14.515 44.11 16.07 ;
      RECT 51.41 14.515 55.11 16.07 ;
      RECT 61.41 14.515 65.11 16.07 ;
      RECT 1.62 15.8 5.44 17.14 ;
      RECT 5.94 15.8 13.28 17.14 ;
      RECT 15.88 15.8 19.7 17.14 ;
      RECT 20.2 15.8 22.26 17.14 ;
      RECT 22.76 15.8 23.94 17.14 ;
      RECT 71.58 15.8 72.76 17.14 ;
      RECT 73.26 15.8 75.32 17.14 ;
      RECT 75.82 15.8 79.64 17.14 ;
      RECT 82.24 15.8 89.58 17.14 ;
      RECT 90.08 15.8 93.9 17.14 ;
      RECT 30.41 16.32 34.11 16.76 ;
      RECT 40.41 16.32 44.11 16.76 ;
      RECT 51.41 16.32 55.11 16.76 ;
      RECT 61.41 16.32 65.11 16.76 ;
      RECT 31.76 16.76 32.76 25.5 ;
      RECT 62.76 16.76 63.76 25.5 ;
      RECT 41.96 17.3 42.56 17.7 ;
      RECT 52.96 18.1 53.56 18.5 ;
      RECT 26.215 18.75 26.505 23.75 ;
      RECT 62.03 18.75 62.31 20.08 ;
      RECT 24.46 19.055 24.76 24.145 ;
      RECT 30.95 19.35 31.23 21.43 ;
      RECT 34.085 19.35 34.375 23.75 ;
      RECT 38.755 19.35 39.045 23.75 ;
      RECT 49.75 19.35 50.03 20.08 ;
      RECT 53.75 19.35 54.03 21.43 ;
      RECT 65.005 19.35 65.295 23.75 ;
      RECT 27.19 19.62 27.47 22.15 ;
      RECT 67.59 19.62 67.87 23.15 ;
      RECT 55.615 19.85 55.905 23.75 ;
      RECT 60.285 19.85 60.575 23.75 ;
      RECT 66.735 19.85 67.025 23.75 ;
      RECT 69.995 19.85 70.285 23.75 ;
      RECT 27.89 20.97 28.17 23.65 ;
      RECT 42.19 20.97 42.47 22.65 ;
      RECT 34.375 21.325 36.335 21.615 ;
      RECT 55.905 21.325 57.865 21.615 ;
      RECT 65.755 21.8 66.045 22.54 ;
      RECT 51.515 22.14 51.805 23.7 ;
      RECT 59.305 22.14 59.595 23.2 ;
      RECT 68.235 22.14 68.525 22.7 ;
      RECT 26.115 23.065 26.215 23.355 ;
      RECT 33.985 23.065 34.085 23.355 ;
      RECT 34.375 23.065 36.035 23.355 ;
      RECT 38.655 23.065 38.755 23.355 ;
      RECT 52.395 23.065 55.615 23.355 ;
      RECT 55.905 23.065 57.965 23.355 ;
      RECT 60.185 23.065 60.285 23.355 ;
      RECT 60.575 23.065 62.235 23.355 ;
      RECT 64.905 23.065 65.005 23.355 ;
      RECT 66.635 23.065 66.735 23.355 ;
      RECT 69.115 23.065 69.995 23.355 ;
      RECT 0.5 24.86 23.94 25.16 ;
      RECT 71.58 24.86 95.02 25.16 ;
      RECT 31.56 25.5 32.96 26.3 ;
      RECT 62.56 25.5 63.96 26.3 ;
    LAYER Metal3 ;
      RECT 0.5 3.15 0.9 25.16 ;
      RECT 94.62 3.15 95.02 25.16 ;
      RECT 29.52 3.45 29.92 7.65 ;
      RECT 45.2 3.45 45.6 7.65 ;
      RECT 59.72 3.45 60.12 7.65 ;
      RECT 61.68 3.45 62.08 7.65 ;
      RECT 14.5 4.035 14.9 6.4 ;
      RECT 51.88 4.035 52.28 9.5 ;
      RECT 82.56 4.035 82.96 6.4 ;
      RECT 31.48 4.04 31.88 7.65 ;
      RECT 47.16 4.04 47.56 7.65 ;
      RECT 49.12 4.04 49.52 7.65 ;
      RECT 63.64 4.04 64.04 7.65 ;
      RECT 33.44 4.63 33.84 7.65 ;
      RECT 35.4 4.63 35.8 7.65 ;
      RECT 52.56 4.63 52.96 10.75 ;
      RECT 65.6 4.63 66 7.65 ;
      RECT 38.06 5.22 38.46 10.75 ;
      RECT 43.24 5.22 43.64 7.65 ;
      RECT 57.06 5.22 57.46 10.75 ;
      RECT 40.16 5.84 41.56 6.8 ;
      RECT 53.96 5.84 55.36 6.8 ;
      RECT 14.9 6 27.74 6.4 ;
      RECT 27.74 6 28.14 9.5 ;
      RECT 67.38 6 67.78 9.5 ;
      RECT 67.78 6 82.56 6.4 ;
      RECT 40.36 6.8 41.36 16.32 ;
      RECT 54.16 6.8 55.16 16.32 ;
      RECT 3.33 10.83 3.73 23.86 ;
      RECT 9.41 10.83 9.81 23.36 ;
      RECT 17.59 10.83 17.99 22.86 ;
      RECT 21.03 10.83 21.43 22.36 ;
      RECT 23.15 10.83 23.55 21.86 ;
      RECT 71.97 10.83 72.37 22.14 ;
      RECT 74.09 10.83 74.49 22.64 ;
      RECT 77.53 10.83 77.93 23.14 ;
      RECT 85.71 10.83 86.11 23.64 ;
      RECT 91.79 10.83 92.19 24.14 ;
      RECT 40.36 16.32 44.11 16.76 ;
      RECT 51.41 16.32 55.16 16.76 ;
      RECT 41.96 17.3 42.56 17.36 ;
      RECT 60.71 17.3 61.01 17.7 ;
      RECT 41.96 17.36 60.71 17.64 ;
      RECT 61.01 17.36 61.16 17.64 ;
      RECT 41.96 17.64 42.56 17.7 ;
      RECT 34.51 18.1 34.81 18.16 ;
      RECT 52.96 18.1 53.56 18.5 ;
      RECT 34.36 18.16 52.96 18.44 ;
      RECT 34.51 18.44 34.81 18.5 ;
      RECT 26.21 18.76 62.32 19.04 ;
      RECT 30.94 19.36 34.38 19.64 ;
      RECT 38.75 19.36 50.04 19.64 ;
      RECT 53.74 19.36 65.3 19.64 ;
      RECT 48.31 19.86 67.08 20.14 ;
      RECT 47.81 20.36 70.34 20.64 ;
      RECT 47.31 20.86 60.63 21.14 ;
      RECT 46.81 21.36 55.96 21.64 ;
      RECT 23.15 21.86 71.97 22.14 ;
      RECT 21.03 22.36 74.09 22.64 ;
      RECT 17.59 22.86 77.53 23.14 ;
      RECT 9.41 23.36 85.71 23.64 ;
      RECT 3.33 23.86 91.79 24.14 ;
  END
END DLYP4

END LIBRARY

* written by benches/gen_mux2cell_bits.py (152 bits of PRBS7), do not edit
bd1 d1_bit 0 v = pwl(time,
+ 0.00000e+00, 0.0000, 2.55763e-09, 0.0000, 2.56822e-09, 0.0381, 2.57881e-09, 0.1464, 2.58941e-09, 0.3087, 2.60000e-09, 0.5000,
+ 2.61059e-09, 0.6913, 2.62119e-09, 0.8536, 2.63178e-09, 0.9619, 2.64237e-09, 1.0000, 3.35763e-09, 1.0000, 3.36822e-09, 0.9619,
+ 3.37881e-09, 0.8536, 3.38941e-09, 0.6913, 3.40000e-09, 0.5000, 3.41059e-09, 0.3087, 3.42119e-09, 0.1464, 3.43178e-09, 0.0381,
+ 3.44237e-09, 0.0000, 4.95763e-09, 0.0000, 4.96822e-09, 0.0381, 4.97881e-09, 0.1464, 4.98941e-09, 0.3087, 5.00000e-09, 0.5000,
+ 5.01059e-09, 0.6913, 5.02119e-09, 0.8536, 5.03178e-09, 0.9619, 5.04237e-09, 1.0000, 5.75763e-09, 1.0000, 5.76822e-09, 0.9619,
+ 5.77881e-09, 0.8536, 5.78941e-09, 0.6913, 5.80000e-09, 0.5000, 5.81059e-09, 0.3087, 5.82119e-09, 0.1464, 5.83178e-09, 0.0381,
+ 5.84237e-09, 0.0000, 7.35763e-09, 0.0000, 7.36822e-09, 0.0381, 7.37881e-09, 0.1464, 7.38941e-09, 0.3087, 7.40000e-09, 0.5000,
+ 7.41059e-09, 0.6913, 7.42119e-09, 0.8536, 7.43178e-09, 0.9619, 7.44237e-09, 1.0000, 8.95763e-09, 1.0000, 8.96822e-09, 0.9619,
+ 8.97881e-09, 0.8536, 8.98941e-09, 0.6913, 9.00000e-09, 0.5000, 9.01059e-09, 0.3087, 9.02119e-09, 0.1464, 9.03178e-09, 0.0381,
+ 9.04237e-09, 0.0000, 9.75763e-09, 0.0000, 9.76822e-09, 0.0381, 9.77881e-09, 0.1464, 9.78941e-09, 0.3087, 9.80000e-09, 0.5000,
+ 9.81059e-09, 0.6913, 9.82119e-09, 0.8536, 9.83178e-09, 0.9619, 9.84237e-09, 1.0000, 1.13576e-08, 1.0000, 1.13682e-08, 0.9619,
+ 1.13788e-08, 0.8536, 1.13894e-08, 0.6913, 1.14000e-08, 0.5000, 1.14106e-08, 0.3087, 1.14212e-08, 0.1464, 1.14318e-08, 0.0381,
+ 1.14424e-08, 0.0000, 1.21576e-08, 0.0000, 1.21682e-08, 0.0381, 1.21788e-08, 0.1464, 1.21894e-08, 0.3087, 1.22000e-08, 0.5000,
+ 1.22106e-08, 0.6913, 1.22212e-08, 0.8536, 1.22318e-08, 0.9619, 1.22424e-08, 1.0000, 1.29576e-08, 1.0000, 1.29682e-08, 0.9619,
+ 1.29788e-08, 0.8536, 1.29894e-08, 0.6913, 1.30000e-08, 0.5000, 1.30106e-08, 0.3087, 1.30212e-08, 0.1464, 1.30318e-08, 0.0381,
+ 1.30424e-08, 0.0000, 1.37576e-08, 0.0000, 1.37682e-08, 0.0381, 1.37788e-08, 0.1464, 1.37894e-08, 0.3087, 1.38000e-08, 0.5000,
+ 1.38106e-08, 0.6913, 1.38212e-08, 0.8536, 1.38318e-08, 0.9619, 1.38424e-08, 1.0000, 1.53576e-08, 1.0000, 1.53682e-08, 0.9619,
+ 1.53788e-08, 0.8536, 1.53894e-08, 0.6913, 1.54000e-08, 0.5000, 1.54106e-08, 0.3087, 1.54212e-08, 0.1464, 1.54318e-08, 0.0381,
+ 1.54424e-08, 0.0000, 1.61576e-08, 0.0000, 1.61682e-08, 0.0381, 1.61788e-08, 0.1464, 1.61894e-08, 0.3087, 1.62000e-08, 0.5000,
+ 1.62106e-08, 0.6913, 1.62212e-08, 0.8536, 1.62318e-08, 0.9619, 1.62424e-08, 1.0000, 1.93576e-08, 1.0000, 1.93682e-08, 0.9619,
+ 1.93788e-08, 0.8536, 1.93894e-08, 0.6913, 1.94000e-08, 0.5000, 1.94106e-08, 0.3087, 1.94212e-08, 0.1464, 1.94318e-08, 0.0381,
+ 1.94424e-08, 0.0000, 2.01576e-08, 0.0000, 2.01682e-08, 0.0381, 2.01788e-08, 0.1464, 2.01894e-08, 0.3087, 2.02000e-08, 0.5000,
+ 2.02106e-08, 0.6913, 2.02212e-08, 0.8536, 2.02318e-08, 0.9619, 2.02424e-08, 1.0000, 2.17576e-08, 1.0000, 2.17682e-08, 0.9619,
+ 2.17788e-08, 0.8536, 2.17894e-08, 0.6913, 2.18000e-08, 0.5000, 2.18106e-08, 0.3087, 2.18212e-08, 0.1464, 2.18318e-08, 0.0381,
+ 2.18424e-08, 0.0000, 2.41576e-08, 0.0000, 2.41682e-08, 0.0381, 2.41788e-08, 0.1464, 2.41894e-08, 0.3087, 2.42000e-08, 0.5000,
+ 2.42106e-08, 0.6913, 2.42212e-08, 0.8536, 2.42318e-08, 0.9619, 2.42424e-08, 1.0000, 2.57576e-08, 1.0000, 2.57682e-08, 0.9619,
+ 2.57788e-08, 0.8536, 2.57894e-08, 0.6913, 2.58000e-08, 0.5000, 2.58106e-08, 0.3087, 2.58212e-08, 0.1464, 2.58318e-08, 0.0381,
+ 2.58424e-08, 0.0000, 2.65576e-08, 0.0000, 2.65682e-08, 0.0381, 2.65788e-08, 0.1464, 2.65894e-08, 0.3087, 2.66000e-08, 0.5000,
+ 2.66106e-08, 0.6913, 2.66212e-08, 0.8536, 2.66318e-08, 0.9619, 2.66424e-08, 1.0000, 2.73576e-08, 1.0000, 2.73682e-08, 0.9619,
+ 2.73788e-08, 0.8536, 2.73894e-08, 0.6913, 2.74000e-08, 0.5000, 2.74106e-08, 0.3087, 2.74212e-08, 0.1464, 2.74318e-08, 0.0381,
+ 2.74424e-08, 0.0000, 2.89576e-08, 0.0000, 2.89682e-08, 0.0381, 2.89788e-08, 0.1464, 2.89894e-08, 0.3087, 2.90000e-08, 0.5000,
+ 2.90106e-08, 0.6913, 2.90212e-08, 0.8536, 2.90318e-08, 0.9619, 2.90424e-08, 1.0000, 2.97576e-08, 1.0000, 2.97682e-08, 0.9619,
+ 2.97788e-08, 0.8536, 2.97894e-08, 0.6913, 2.98000e-08, 0.5000, 2.98106e-08, 0.3087, 2.98212e-08, 0.1464, 2.98318e-08, 0.0381,
+ 2.98424e-08, 0.0000, 3.05576e-08, 0.0000, 3.05682e-08, 0.0381, 3.05788e-08, 0.1464, 3.05894e-08, 0.3087, 3.06000e-08, 0.5000,
+ 3.06106e-08, 0.6913, 3.06212e-08, 0.8536, 3.06318e-08, 0.9619, 3.06424e-08, 1.0000, 3.29576e-08, 1.0000, 3.29682e-08, 0.9619,
+ 3.29788e-08, 0.8536, 3.29894e-08, 0.6913, 3.30000e-08, 0.5000, 3.30106e-08, 0.3087, 3.30212e-08, 0.1464, 3.30318e-08, 0.0381,
+ 3.30424e-08, 0.0000, 3.37576e-08, 0.0000, 3.37682e-08, 0.0381, 3.37788e-08, 0.1464, 3.37894e-08, 0.3087, 3.38000e-08, 0.5000,
+ 3.38106e-08, 0.6913, 3.38212e-08, 0.8536, 3.38318e-08, 0.9619, 3.38424e-08, 1.0000, 3.61576e-08, 1.0000, 3.61682e-08, 0.9619,
+ 3.61788e-08, 0.8536, 3.61894e-08, 0.6913, 3.62000e-08, 0.5000, 3.62106e-08, 0.3087, 3.62212e-08, 0.1464, 3.62318e-08, 0.0381,
+ 3.62424e-08, 0.0000, 3.77576e-08, 0.0000, 3.77682e-08, 0.0381, 3.77788e-08, 0.1464, 3.77894e-08, 0.3087, 3.78000e-08, 0.5000,
+ 3.78106e-08, 0.6913, 3.78212e-08, 0.8536, 3.78318e-08, 0.9619, 3.78424e-08, 1.0000, 3.93576e-08, 1.0000, 3.93682e-08, 0.9619,
+ 3.93788e-08, 0.8536, 3.93894e-08, 0.6913, 3.94000e-08, 0.5000, 3.94106e-08, 0.3087, 3.94212e-08, 0.1464, 3.94318e-08, 0.0381,
+ 3.94424e-08, 0.0000, 4.09576e-08, 0.0000, 4.09682e-08, 0.0381, 4.09788e-08, 0.1464, 4.09894e-08, 0.3087, 4.10000e-08, 0.5000,
+ 4.10106e-08, 0.6913, 4.10212e-08, 0.8536, 4.10318e-08, 0.9619, 4.10424e-08, 1.0000, 4.17576e-08, 1.0000, 4.17682e-08, 0.9619,
+ 4.17788e-08, 0.8536, 4.17894e-08, 0.6913, 4.18000e-08, 0.5000, 4.18106e-08, 0.3087, 4.18212e-08, 0.1464, 4.18318e-08, 0.0381,
+ 4.18424e-08, 0.0000, 4.25576e-08, 0.0000, 4.25682e-08, 0.0381, 4.25788e-08, 0.1464, 4.25894e-08, 0.3087, 4.26000e-08, 0.5000,
+ 4.26106e-08, 0.6913, 4.26212e-08, 0.8536, 4.26318e-08, 0.9619, 4.26424e-08, 1.0000, 4.33576e-08, 1.0000, 4.33682e-08, 0.9619,
+ 4.33788e-08, 0.8536, 4.33894e-08, 0.6913, 4.34000e-08, 0.5000, 4.34106e-08, 0.3087, 4.34212e-08, 0.1464, 4.34318e-08, 0.0381,
+ 4.34424e-08, 0.0000, 4.41576e-08, 0.0000, 4.41682e-08, 0.0381, 4.41788e-08, 0.1464, 4.41894e-08, 0.3087, 4.42000e-08, 0.5000,
+ 4.42106e-08, 0.6913, 4.42212e-08, 0.8536, 4.42318e-08, 0.9619, 4.42424e-08, 1.0000, 4.49576e-08, 1.0000, 4.49682e-08, 0.9619,
+ 4.49788e-08, 0.8536, 4.49894e-08, 0.6913, 4.50000e-08, 0.5000, 4.50106e-08, 0.3087, 4.50212e-08, 0.1464, 4.50318e-08, 0.0381,
+ 4.50424e-08, 0.0000, 4.57576e-08, 0.0000, 4.57682e-08, 0.0381, 4.57788e-08, 0.1464, 4.57894e-08, 0.3087, 4.58000e-08, 0.5000,
+ 4.58106e-08, 0.6913, 4.58212e-08, 0.8536, 4.58318e-08, 0.9619, 4.58424e-08, 1.0000, 5.13576e-08, 1.0000, 5.13682e-08, 0.9619,
+ 5.13788e-08, 0.8536, 5.13894e-08, 0.6913, 5.14000e-08, 0.5000, 5.14106e-08, 0.3087, 5.14212e-08, 0.1464, 5.14318e-08, 0.0381,
+ 5.14424e-08, 0.0000, 5.61576e-08, 0.0000, 5.61682e-08, 0.0381, 5.61788e-08, 0.1464, 5.61894e-08, 0.3087, 5.62000e-08, 0.5000,
+ 5.62106e-08, 0.6913, 5.62212e-08, 0.8536, 5.62318e-08, 0.9619, 5.62424e-08, 1.0000, 5.69576e-08, 1.0000, 5.69682e-08, 0.9619,
+ 5.69788e-08, 0.8536, 5.69894e-08, 0.6913, 5.70000e-08, 0.5000, 5.70106e-08, 0.3087, 5.70212e-08, 0.1464, 5.70318e-08, 0.0381,
+ 5.70424e-08, 0.0000)
bd2 d2_bit 0 v = pwl(time,
+ 0.00000e+00, 0.0000, 4.95763e-09, 0.0000, 4.96822e-09, 0.0381, 4.97881e-09, 0.1464, 4.98941e-09, 0.3087, 5.00000e-09, 0.5000,
+ 5.01059e-09, 0.6913, 5.02119e-09, 0.8536, 5.03178e-09, 0.9619, 5.04237e-09, 1.0000, 5.75763e-09, 1.0000, 5.76822e-09, 0.9619,
+ 5.77881e-09, 0.8536, 5.78941e-09, 0.6913, 5.80000e-09, 0.5000, 5.81059e-09, 0.3087, 5.82119e-09, 0.1464, 5.83178e-09, 0.0381,
+ 5.84237e-09, 0.0000, 9.75763e-09, 0.0000, 9.76822e-09, 0.0381, 9.77881e-09, 0.1464, 9.78941e-09, 0.3087, 9.80000e-09, 0.5000,
+ 9.81059e-09, 0.6913, 9.82119e-09, 0.8536, 9.83178e-09, 0.9619, 9.84237e-09, 1.0000, 1.13576e-08, 1.0000, 1.13682e-08, 0.9619,
+ 1.13788e-08, 0.8536, 1.13894e-08, 0.6913, 1.14000e-08, 0.5000, 1.14106e-08, 0.3087, 1.14212e-08, 0.1464, 1.14318e-08, 0.0381,
+ 1.14424e-08, 0.0000, 1.45576e-08, 0.0000, 1.45682e-08, 0.0381, 1.45788e-08, 0.1464, 1.45894e-08, 0.3087, 1.46000e-08, 0.5000,
+ 1.46106e-08, 0.6913, 1.46212e-08, 0.8536, 1.46318e-08, 0.9619, 1.46424e-08, 1.0000, 1.53576e-08, 1.0000, 1.53682e-08, 0.9619,
+ 1.53788e-08, 0.8536, 1.53894e-08, 0.6913, 1.54000e-08, 0.5000, 1.54106e-08, 0.3087, 1.54212e-08, 0.1464, 1.54318e-08, 0.0381,
+ 1.54424e-08, 0.0000, 1.61576e-08, 0.0000, 1.61682e-08, 0.0381, 1.61788e-08, 0.1464, 1.61894e-08, 0.3087, 1.62000e-08, 0.5000,
+ 1.62106e-08, 0.6913, 1.62212e-08, 0.8536, 1.62318e-08, 0.9619, 1.62424e-08, 1.0000, 1.69576e-08, 1.0000, 1.69682e-08, 0.9619,
+ 1.69788e-08, 0.8536, 1.69894e-08, 0.6913, 1.70000e-08, 0.5000, 1.70106e-08, 0.3087, 1.70212e-08, 0.1464, 1.70318e-08, 0.0381,
+ 1.70424e-08, 0.0000, 1.93576e-08, 0.0000, 1.93682e-08, 0.0381, 1.93788e-08, 0.1464, 1.93894e-08, 0.3087, 1.94000e-08, 0.5000,
+ 1.94106e-08, 0.6913, 1.94212e-08, 0.8536, 1.94318e-08, 0.9619, 1.94424e-08, 1.0000, 2.25576e-08, 1.0000, 2.25682e-08, 0.9619,
+ 2.25788e-08, 0.8536, 2.25894e-08, 0.6913, 2.26000e-08, 0.5000, 2.26106e-08, 0.3087, 2.26212e-08, 0.1464, 2.26318e-08, 0.0381,
+ 2.26424e-08, 0.0000, 2.41576e-08, 0.0000, 2.41682e-08, 0.0381, 2.41788e-08, 0.1464, 2.41894e-08, 0.3087, 2.42000e-08, 0.5000,
+ 2.42106e-08, 0.6913, 2.42212e-08, 0.8536, 2.42318e-08, 0.9619, 2.42424e-08, 1.0000, 2.49576e-08, 1.0000, 2.49682e-08, 0.9619,
+ 2.49788e-08, 0.8536, 2.49894e-08, 0.6913, 2.50000e-08, 0.5000, 2.50106e-08, 0.3087, 2.50212e-08, 0.1464, 2.50318e-08, 0.0381,
+ 2.50424e-08, 0.0000, 2.73576e-08, 0.0000, 2.73682e-08, 0.0381, 2.73788e-08, 0.1464, 2.73894e-08, 0.3087, 2.74000e-08, 0.5000,
+ 2.74106e-08, 0.6913, 2.74212e-08, 0.8536, 2.74318e-08, 0.9619, 2.74424e-08, 1.0000, 2.81576e-08, 1.0000, 2.81682e-08, 0.9619,
+ 2.81788e-08, 0.8536, 2.81894e-08, 0.6913, 2.82000e-08, 0.5000, 2.82106e-08, 0.3087, 2.82212e-08, 0.1464, 2.82318e-08, 0.0381,
+ 2.82424e-08, 0.0000, 2.89576e-08, 0.0000, 2.89682e-08, 0.0381, 2.89788e-08, 0.1464, 2.89894e-08, 0.3087, 2.90000e-08, 0.5000,
+ 2.90106e-08, 0.6913, 2.90212e-08, 0.8536, 2.90318e-08, 0.9619, 2.90424e-08, 1.0000, 3.05576e-08, 1.0000, 3.05682e-08, 0.9619,
+ 3.05788e-08, 0.8536, 3.05894e-08, 0.6913, 3.06000e-08, 0.5000, 3.06106e-08, 0.3087, 3.06212e-08, 0.1464, 3.06318e-08, 0.0381,
+ 3.06424e-08, 0.0000, 3.21576e-08, 0.0000, 3.21682e-08, 0.0381, 3.21788e-08, 0.1464, 3.21894e-08, 0.3087, 3.22000e-08, 0.5000,
+ 3.22106e-08, 0.6913, 3.22212e-08, 0.8536, 3.22318e-08, 0.9619, 3.22424e-08, 1.0000, 3.45576e-08, 1.0000, 3.45682e-08, 0.9619,
+ 3.45788e-08, 0.8536, 3.45894e-08, 0.6913, 3.46000e-08, 0.5000, 3.46106e-08, 0.3087, 3.46212e-08, 0.1464, 3.46318e-08, 0.0381,
+ 3.46424e-08, 0.0000, 3.53576e-08, 0.0000, 3.53682e-08, 0.0381, 3.53788e-08, 0.1464, 3.53894e-08, 0.3087, 3.54000e-08, 0.5000,
+ 3.54106e-08, 0.6913, 3.54212e-08, 0.8536, 3.54318e-08, 0.9619, 3.54424e-08, 1.0000, 3.61576e-08, 1.0000, 3.61682e-08, 0.9619,
+ 3.61788e-08, 0.8536, 3.61894e-08, 0.6913, 3.62000e-08, 0.5000, 3.62106e-08, 0.3087, 3.62212e-08, 0.1464, 3.62318e-08, 0.0381,
+ 3.62424e-08, 0.0000, 3.69576e-08, 0.0000, 3.69682e-08, 0.0381, 3.69788e-08, 0.1464, 3.69894e-08, 0.3087, 3.70000e-08, 0.5000,
+ 3.70106e-08, 0.6913, 3.70212e-08, 0.8536, 3.70318e-08, 0.9619, 3.70424e-08, 1.0000, 3.77576e-08, 1.0000, 3.77682e-08, 0.9619,
+ 3.77788e-08, 0.8536, 3.77894e-08, 0.6913, 3.78000e-08, 0.5000, 3.78106e-08, 0.3087, 3.78212e-08, 0.1464, 3.78318e-08, 0.0381,
+ 3.78424e-08, 0.0000, 3.93576e-08, 0.0000, 3.93682e-08, 0.0381, 3.93788e-08, 0.1464, 3.93894e-08, 0.3087, 3.94000e-08, 0.5000,
+ 3.94106e-08, 0.6913, 3.94212e-08, 0.8536, 3.94318e-08, 0.9619, 3.94424e-08, 1.0000, 4.33576e-08, 1.0000, 4.33682e-08, 0.9619,
+ 4.33788e-08, 0.8536, 4.33894e-08, 0.6913, 4.34000e-08, 0.5000, 4.34106e-08, 0.3087, 4.34212e-08, 0.1464, 4.34318e-08, 0.0381,
+ 4.34424e-08, 0.0000, 4.41576e-08, 0.0000, 4.41682e-08, 0.0381, 4.41788e-08, 0.1464, 4.41894e-08, 0.3087, 4.42000e-08, 0.5000,
+ 4.42106e-08, 0.6913, 4.42212e-08, 0.8536, 4.42318e-08, 0.9619, 4.42424e-08, 1.0000, 4.49576e-08, 1.0000, 4.49682e-08, 0.9619,
+ 4.49788e-08, 0.8536, 4.49894e-08, 0.6913, 4.50000e-08, 0.5000, 4.50106e-08, 0.3087, 4.50212e-08, 0.1464, 4.50318e-08, 0.0381,
+ 4.50424e-08, 0.0000, 4.81576e-08, 0.0000, 4.81682e-08, 0.0381, 4.81788e-08, 0.1464, 4.81894e-08, 0.3087, 4.82000e-08, 0.5000,
+ 4.82106e-08, 0.6913, 4.82212e-08, 0.8536, 4.82318e-08, 0.9619, 4.82424e-08, 1.0000, 5.05576e-08, 1.0000, 5.05682e-08, 0.9619,
+ 5.05788e-08, 0.8536, 5.05894e-08, 0.6913, 5.06000e-08, 0.5000, 5.06106e-08, 0.3087, 5.06212e-08, 0.1464, 5.06318e-08, 0.0381,
+ 5.06424e-08, 0.0000, 5.29576e-08, 0.0000, 5.29682e-08, 0.0381, 5.29788e-08, 0.1464, 5.29894e-08, 0.3087, 5.30000e-08, 0.5000,
+ 5.30106e-08, 0.6913, 5.30212e-08, 0.8536, 5.30318e-08, 0.9619, 5.30424e-08, 1.0000, 5.37576e-08, 1.0000, 5.37682e-08, 0.9619,
+ 5.37788e-08, 0.8536, 5.37894e-08, 0.6913, 5.38000e-08, 0.5000, 5.38106e-08, 0.3087, 5.38212e-08, 0.1464, 5.38318e-08, 0.0381,
+ 5.38424e-08, 0.0000, 5.53576e-08, 0.0000, 5.53682e-08, 0.0381, 5.53788e-08, 0.1464, 5.53894e-08, 0.3087, 5.54000e-08, 0.5000,
+ 5.54106e-08, 0.6913, 5.54212e-08, 0.8536, 5.54318e-08, 0.9619, 5.54424e-08, 1.0000, 5.61576e-08, 1.0000, 5.61682e-08, 0.9619,
+ 5.61788e-08, 0.8536, 5.61894e-08, 0.6913, 5.62000e-08, 0.5000, 5.62106e-08, 0.3087, 5.62212e-08, 0.1464, 5.62318e-08, 0.0381,
+ 5.62424e-08, 0.0000, 5.77576e-08, 0.0000, 5.77682e-08, 0.0381, 5.77788e-08, 0.1464, 5.77894e-08, 0.3087, 5.78000e-08, 0.5000,
+ 5.78106e-08, 0.6913, 5.78212e-08, 0.8536, 5.78318e-08, 0.9619, 5.78424e-08, 1.0000, 5.93576e-08, 1.0000, 5.93682e-08, 0.9619,
+ 5.93788e-08, 0.8536, 5.93894e-08, 0.6913, 5.94000e-08, 0.5000, 5.94106e-08, 0.3087, 5.94212e-08, 0.1464, 5.94318e-08, 0.0381,
+ 5.94424e-08, 0.0000, 6.01576e-08, 0.0000, 6.01682e-08, 0.0381, 6.01788e-08, 0.1464, 6.01894e-08, 0.3087, 6.02000e-08, 0.5000,
+ 6.02106e-08, 0.6913, 6.02212e-08, 0.8536, 6.02318e-08, 0.9619, 6.02424e-08, 1.0000)

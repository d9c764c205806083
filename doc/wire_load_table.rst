.. list-table::
   :header-rows: 1

   * - Row or figure
     - Where
     - Unit
     - 0.15 fF
     - Margin
     - 0.3 fF
     - Margin
     - Move
     - Over a tenth
   * - divider_speed
     - ff
     - x
     - 1.937
     - 0.737
     - 1.749
     - 0.549
     - -0.188
     - yes
   * - divider_speed
     - ss
     - x
     - 1.937
     - 0.737
     - 1.737
     - 0.537
     - -0.2
     - yes
   * - divider_speed
     - tt
     - x
     - 1.937
     - 0.737
     - 1.827
     - 0.627
     - -0.11
     - yes
   * - duty_low
     - ss
     - %
     - 47.12
     - 2.119
     - 46.62
     - 1.618
     - -0.501
     - yes
   * - duty_high
     - ss
     - %
     - 52.24
     - 2.758
     - 52.28
     - 2.722
     - 0.036
     - 
   * - duty_on_target
     - ss
     - seeds
     - 0
     - 0
     - 0
     - 0
     - 0
     - 
   * - duty_low
     - tt
     - %
     - 47.51
     - 2.51
     - 47.01
     - 2.011
     - -0.499
     - yes
   * - duty_high
     - tt
     - %
     - 51.98
     - 3.021
     - 51.98
     - 3.02
     - 0.001
     - 
   * - duty_on_target
     - tt
     - seeds
     - 0
     - 0
     - 0
     - 0
     - 0
     - 
   * - forcing_settled
     - ff
     - mV
     - 6.821e-05
     - 2
     - 6.848e-05
     - 2
     - 2.7e-07
     - 
   * - forcing_path
     - ff
     - ohm
     - 210.1
     - 789.9
     - 210.1
     - 789.9
     - 0
     - 
   * - forcing_settled
     - ss
     - mV
     - 0.3956
     - 1.604
     - 0.3957
     - 1.604
     - 0.0001
     - 
   * - forcing_path
     - ss
     - ohm
     - 340.6
     - 659.4
     - 340.6
     - 659.4
     - 0
     - 
   * - forcing_settled
     - tt
     - mV
     - 0.02498
     - 1.975
     - 0.02499
     - 1.975
     - 1e-05
     - 
   * - forcing_path
     - tt
     - ohm
     - 270.6
     - 729.4
     - 270.6
     - 729.4
     - 0
     - 
   * - worst_seed_offset
     - ff
     - ps
     - 0.25
     - 12.25
     - 0.76
     - 11.74
     - 0.51
     - 
   * - worst_seed_offset
     - ss
     - ps
     - 4.2
     - 8.3
     - 5.22
     - 7.28
     - 1.02
     - yes
   * - worst_seed_offset
     - tt
     - ps
     - 3.49
     - 9.01
     - 4.29
     - 8.21
     - 0.8
     - 
   * - bandwidth_low
     - ff
     - MHz
     - 4.8
     - 0.8
     - 4.79
     - 0.79
     - -0.01
     - 
   * - bandwidth_high
     - ff
     - MHz
     - 9.862
     - 0.138
     - 9.859
     - 0.141
     - -0.003
     - 
   * - phase_margin
     - ff
     - deg
     - 57.06
     - 7.06
     - 57.03
     - 7.03
     - -0.03
     - 
   * - lock_time
     - ff
     - us
     - 3.316
     - 0.684
     - 3.312
     - 0.688
     - -0.004
     - 
   * - jitter
     - ff
     - ps
     - 2.407
     - 1.593
     - 2.54
     - 1.46
     - 0.133
     - 
   * - jitter_stretch
     - ff
     - ps
     - 2.407
     - 0.593
     - 2.54
     - 0.46
     - 0.133
     - yes
   * - bandwidth_low
     - ss
     - MHz
     - 4.382
     - 0.382
     - 4.398
     - 0.398
     - 0.016
     - 
   * - bandwidth_high
     - ss
     - MHz
     - 7.044
     - 2.956
     - 7.011
     - 2.989
     - -0.033
     - 
   * - phase_margin
     - ss
     - deg
     - 62.42
     - 12.42
     - 62.46
     - 12.46
     - 0.04
     - 
   * - lock_time
     - ss
     - us
     - 3.608
     - 0.392
     - 3.36
     - 0.64
     - -0.248
     - yes
   * - jitter
     - ss
     - ps
     - 2.881
     - 1.119
     - 2.909
     - 1.091
     - 0.028
     - 
   * - jitter_stretch
     - ss
     - ps
     - 2.881
     - 0.119
     - 2.909
     - 0.091
     - 0.028
     - yes
   * - bandwidth_low
     - tt
     - MHz
     - 4.618
     - 0.618
     - 4.583
     - 0.583
     - -0.035
     - 
   * - bandwidth_high
     - tt
     - MHz
     - 8.705
     - 1.295
     - 8.729
     - 1.271
     - 0.024
     - 
   * - phase_margin
     - tt
     - deg
     - 61.23
     - 11.23
     - 61.17
     - 11.17
     - -0.06
     - 
   * - lock_time
     - tt
     - us
     - 3.312
     - 0.688
     - 3.328
     - 0.672
     - 0.016
     - 
   * - jitter
     - tt
     - ps
     - 3.024
     - 0.976
     - 2.926
     - 1.074
     - -0.098
     - yes
   * - jitter_stretch
     - tt
     - ps
     - 3.024
     - -0.024
     - 2.926
     - 0.074
     - -0.098
     - yes
   * - pump_matching
     - ff
     - %
     - 0.14
     - 2.86
     - 0.14
     - 2.86
     - 0
     - 
   * - static_offset
     - ff
     - ps
     - -1.1
     - 11.4
     - -0.75
     - 11.75
     - 0.35
     - 
   * - seed_static_offset
     - ff
     - ps
     - -3.25
     - 9.25
     - -3.11
     - 9.39
     - 0.14
     - 
   * - pump_matching
     - ss
     - %
     - 0.26
     - 2.74
     - 0.26
     - 2.74
     - 0
     - 
   * - static_offset
     - ss
     - ps
     - 1.47
     - 11.03
     - 1.78
     - 10.72
     - 0.31
     - 
   * - seed_static_offset
     - ss
     - ps
     - 5.87
     - 6.63
     - 6.7
     - 5.8
     - 0.83
     - yes
   * - pump_matching
     - tt
     - %
     - 0.16
     - 2.84
     - 0.16
     - 2.84
     - 0
     - 
   * - static_offset
     - tt
     - ps
     - -0.2
     - 12.3
     - 0.11
     - 12.39
     - 0.31
     - 
   * - seed_static_offset
     - tt
     - ps
     - -3.16
     - 9.34
     - -2.99
     - 9.51
     - 0.17
     - 
   * - band_margin
     - ff
     - %
     - 43.42
     - 33.42
     - 44.41
     - 34.41
     - 0.99
     - 
   * - band_margin_box
     - ff temp=-40 vdd=0.665
     - %
     - 40.26
     - 30.26
     - 41.13
     - 31.13
     - 0.87
     - 
   * - band_margin_box
     - ff temp=-40 vdd=0.735
     - %
     - 43.42
     - 33.42
     - 44.41
     - 34.41
     - 0.99
     - 
   * - band_margin_box
     - ff temp=125 vdd=0.665
     - %
     - 37.65
     - 27.65
     - 37.89
     - 27.89
     - 0.24
     - 
   * - band_margin_box
     - ff temp=125 vdd=0.735
     - %
     - 28.05
     - 18.05
     - 28.23
     - 18.23
     - 0.18
     - 
   * - supply_pushing
     - ff
     - MHz/mV
     - 0.642
     - 2.358
     - 0.65
     - 2.35
     - 0.008
     - 
   * - ring_loop_gain
     - ff cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 95.52
     - 91.52
     - 95.75
     - 91.75
     - 0.231
     - 
   * - ring_loop_gain
     - ff cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 82.6
     - 78.6
     - 82.79
     - 78.79
     - 0.189
     - 
   * - ring_loop_gain
     - ff cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - x
     - 10.14
     - 6.137
     - 10.15
     - 6.152
     - 0.015
     - 
   * - ring_loop_gain
     - ff cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - x
     - 9.234
     - 5.234
     - 9.252
     - 5.252
     - 0.018
     - 
   * - ring_loop_gain
     - ff cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 72.22
     - 68.22
     - 72.39
     - 68.39
     - 0.169
     - 
   * - ring_loop_gain
     - ff cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 63.67
     - 59.67
     - 63.81
     - 59.81
     - 0.139
     - 
   * - ring_loop_gain
     - ff cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - x
     - 7.732
     - 3.732
     - 7.747
     - 3.747
     - 0.015
     - 
   * - ring_loop_gain
     - ff cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - x
     - 7.547
     - 3.547
     - 7.56
     - 3.56
     - 0.013
     - 
   * - ring_loop_gain
     - ff cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 98.53
     - 94.53
     - 98.72
     - 94.72
     - 0.193
     - 
   * - ring_loop_gain
     - ff cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 84.94
     - 80.94
     - 85.09
     - 81.09
     - 0.153
     - 
   * - ring_loop_gain
     - ff cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - x
     - 10.11
     - 6.108
     - 10.12
     - 6.125
     - 0.017
     - 
   * - ring_loop_gain
     - ff cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - x
     - 9.21
     - 5.21
     - 9.221
     - 5.221
     - 0.011
     - 
   * - ring_loop_gain
     - ff cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 74.3
     - 70.3
     - 74.43
     - 70.43
     - 0.128
     - 
   * - ring_loop_gain
     - ff cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 65.33
     - 61.33
     - 65.44
     - 61.44
     - 0.114
     - 
   * - ring_loop_gain
     - ff cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - x
     - 7.725
     - 3.725
     - 7.733
     - 3.733
     - 0.008
     - 
   * - ring_loop_gain
     - ff cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - x
     - 7.525
     - 3.525
     - 7.537
     - 3.537
     - 0.012
     - 
   * - ring_common_mode_gain
     - ff cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 0.081
     - 0.419
     - 0.08
     - 0.42
     - -0.001
     - 
   * - ring_common_mode_gain
     - ff cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 0.075
     - 0.425
     - 0.075
     - 0.425
     - 0
     - 
   * - ring_common_mode_gain
     - ff cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - x
     - 0.057
     - 0.443
     - 0.057
     - 0.443
     - 0
     - 
   * - ring_common_mode_gain
     - ff cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - x
     - 0.055
     - 0.445
     - 0.055
     - 0.445
     - 0
     - 
   * - ring_common_mode_gain
     - ff cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 0.127
     - 0.373
     - 0.126
     - 0.374
     - -0.001
     - 
   * - ring_common_mode_gain
     - ff cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 0.17
     - 0.33
     - 0.169
     - 0.331
     - -0.001
     - 
   * - ring_common_mode_gain
     - ff cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - x
     - 0.058
     - 0.442
     - 0.058
     - 0.442
     - 0
     - 
   * - ring_common_mode_gain
     - ff cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - x
     - 0.056
     - 0.444
     - 0.056
     - 0.444
     - 0
     - 
   * - ring_common_mode_gain
     - ff cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 0.072
     - 0.428
     - 0.072
     - 0.428
     - 0
     - 
   * - ring_common_mode_gain
     - ff cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 0.066
     - 0.434
     - 0.066
     - 0.434
     - 0
     - 
   * - ring_common_mode_gain
     - ff cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - x
     - 0.052
     - 0.448
     - 0.052
     - 0.448
     - 0
     - 
   * - ring_common_mode_gain
     - ff cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - x
     - 0.049
     - 0.451
     - 0.049
     - 0.451
     - 0
     - 
   * - ring_common_mode_gain
     - ff cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 0.111
     - 0.389
     - 0.11
     - 0.39
     - -0.001
     - 
   * - ring_common_mode_gain
     - ff cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 0.152
     - 0.348
     - 0.151
     - 0.349
     - -0.001
     - 
   * - ring_common_mode_gain
     - ff cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - x
     - 0.053
     - 0.447
     - 0.053
     - 0.447
     - 0
     - 
   * - ring_common_mode_gain
     - ff cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - x
     - 0.051
     - 0.449
     - 0.051
     - 0.449
     - 0
     - 
   * - replica_gain
     - ff cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - dB
     - 38.17
     - 8.17
     - 38.17
     - 8.17
     - 0
     - 
   * - replica_gain
     - ff cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - dB
     - 38.74
     - 8.74
     - 38.74
     - 8.74
     - 0
     - 
   * - replica_gain
     - ff cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - dB
     - 32.78
     - 2.78
     - 32.78
     - 2.78
     - 0
     - 
   * - replica_gain
     - ff cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - dB
     - 24.39
     - -5.61
     - 24.39
     - -5.61
     - 0
     - 
   * - replica_gain
     - ff cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - dB
     - 39.52
     - 9.52
     - 39.52
     - 9.52
     - 0
     - 
   * - replica_gain
     - ff cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - dB
     - 39.14
     - 9.14
     - 39.14
     - 9.14
     - 0
     - 
   * - replica_gain
     - ff cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - dB
     - 24.2
     - -5.8
     - 24.2
     - -5.8
     - 0
     - 
   * - replica_gain
     - ff cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - dB
     - 14.49
     - -15.51
     - 14.49
     - -15.51
     - 0
     - 
   * - replica_gain
     - ff cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - dB
     - 38.17
     - 8.17
     - 38.17
     - 8.17
     - 0
     - 
   * - replica_gain
     - ff cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - dB
     - 38.74
     - 8.74
     - 38.74
     - 8.74
     - 0
     - 
   * - replica_gain
     - ff cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - dB
     - 32.78
     - 2.78
     - 32.78
     - 2.78
     - 0
     - 
   * - replica_gain
     - ff cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - dB
     - 24.39
     - -5.61
     - 24.39
     - -5.61
     - 0
     - 
   * - replica_gain
     - ff cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - dB
     - 39.52
     - 9.52
     - 39.52
     - 9.52
     - 0
     - 
   * - replica_gain
     - ff cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - dB
     - 39.14
     - 9.14
     - 39.14
     - 9.14
     - 0
     - 
   * - replica_gain
     - ff cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - dB
     - 24.2
     - -5.8
     - 24.2
     - -5.8
     - 0
     - 
   * - replica_gain
     - ff cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - dB
     - 14.49
     - -15.51
     - 14.49
     - -15.51
     - 0
     - 
   * - replica_miss
     - ff cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 2.63
     - 2.37
     - 2.63
     - 2.37
     - 0
     - 
   * - replica_miss
     - ff cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 1.65
     - 3.35
     - 1.65
     - 3.35
     - 0
     - 
   * - replica_miss
     - ff cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 1.69
     - 3.31
     - 1.69
     - 3.31
     - 0
     - 
   * - replica_miss
     - ff cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 6.7
     - -1.7
     - 6.7
     - -1.7
     - 0
     - 
   * - replica_miss
     - ff cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 2.14
     - 2.86
     - 2.14
     - 2.86
     - 0
     - 
   * - replica_miss
     - ff cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 1.02
     - 3.98
     - 1.02
     - 3.98
     - 0
     - 
   * - replica_miss
     - ff cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 6.18
     - -1.18
     - 6.18
     - -1.18
     - 0
     - 
   * - replica_miss
     - ff cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 22.23
     - -17.23
     - 22.23
     - -17.23
     - 0
     - 
   * - replica_miss
     - ff cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 2.63
     - 2.37
     - 2.63
     - 2.37
     - 0
     - 
   * - replica_miss
     - ff cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 1.65
     - 3.35
     - 1.65
     - 3.35
     - 0
     - 
   * - replica_miss
     - ff cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 1.69
     - 3.31
     - 1.69
     - 3.31
     - 0
     - 
   * - replica_miss
     - ff cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 6.7
     - -1.7
     - 6.7
     - -1.7
     - 0
     - 
   * - replica_miss
     - ff cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 2.14
     - 2.86
     - 2.14
     - 2.86
     - 0
     - 
   * - replica_miss
     - ff cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 1.02
     - 3.98
     - 1.02
     - 3.98
     - 0
     - 
   * - replica_miss
     - ff cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 6.18
     - -1.18
     - 6.18
     - -1.18
     - 0
     - 
   * - replica_miss
     - ff cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 22.23
     - -17.23
     - 22.23
     - -17.23
     - 0
     - 
   * - vbp_sigma
     - ff cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 6.5
     - 3.5
     - 6.5
     - 3.5
     - 0
     - 
   * - vbp_sigma
     - ff cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 6.72
     - 3.28
     - 6.72
     - 3.28
     - 0
     - 
   * - vbp_sigma
     - ff cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 8.28
     - 1.72
     - 8.28
     - 1.72
     - 0
     - 
   * - vbp_sigma
     - ff cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 8.73
     - 1.27
     - 8.73
     - 1.27
     - 0
     - 
   * - vbp_sigma
     - ff cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 6.46
     - 3.54
     - 6.46
     - 3.54
     - 0
     - 
   * - vbp_sigma
     - ff cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 6.57
     - 3.43
     - 6.57
     - 3.43
     - 0
     - 
   * - vbp_sigma
     - ff cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 8.43
     - 1.57
     - 8.43
     - 1.57
     - 0
     - 
   * - vbp_sigma
     - ff cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 8.71
     - 1.29
     - 8.71
     - 1.29
     - 0
     - 
   * - vbp_sigma
     - ff cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 6.5
     - 3.5
     - 6.5
     - 3.5
     - 0
     - 
   * - vbp_sigma
     - ff cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 6.72
     - 3.28
     - 6.72
     - 3.28
     - 0
     - 
   * - vbp_sigma
     - ff cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 8.28
     - 1.72
     - 8.28
     - 1.72
     - 0
     - 
   * - vbp_sigma
     - ff cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 8.73
     - 1.27
     - 8.73
     - 1.27
     - 0
     - 
   * - vbp_sigma
     - ff cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 6.46
     - 3.54
     - 6.46
     - 3.54
     - 0
     - 
   * - vbp_sigma
     - ff cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 6.57
     - 3.43
     - 6.57
     - 3.43
     - 0
     - 
   * - vbp_sigma
     - ff cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 8.43
     - 1.57
     - 8.43
     - 1.57
     - 0
     - 
   * - vbp_sigma
     - ff cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 8.71
     - 1.29
     - 8.71
     - 1.29
     - 0
     - 
   * - ring_loop_gain
     - ss cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 152.1
     - 148.1
     - 152.5
     - 148.5
     - 0.431
     - 
   * - ring_loop_gain
     - ss cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 127.3
     - 123.3
     - 127.6
     - 123.6
     - 0.344
     - 
   * - ring_loop_gain
     - ss cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - x
     - 14.59
     - 10.59
     - 14.62
     - 10.62
     - 0.027
     - 
   * - ring_loop_gain
     - ss cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - x
     - 12.55
     - 8.547
     - 12.58
     - 8.578
     - 0.031
     - 
   * - ring_loop_gain
     - ss cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 117.8
     - 113.8
     - 118.1
     - 114.1
     - 0.325
     - 
   * - ring_loop_gain
     - ss cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 96.54
     - 92.54
     - 96.77
     - 92.77
     - 0.231
     - 
   * - ring_loop_gain
     - ss cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - x
     - 14.19
     - 10.19
     - 14.22
     - 10.22
     - 0.03
     - 
   * - ring_loop_gain
     - ss cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - x
     - 12.68
     - 8.681
     - 12.71
     - 8.71
     - 0.029
     - 
   * - ring_loop_gain
     - ss cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 157.8
     - 153.8
     - 158.1
     - 154.1
     - 0.326
     - 
   * - ring_loop_gain
     - ss cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 131.5
     - 127.5
     - 131.7
     - 127.7
     - 0.252
     - 
   * - ring_loop_gain
     - ss cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - x
     - 14.54
     - 10.54
     - 14.57
     - 10.57
     - 0.031
     - 
   * - ring_loop_gain
     - ss cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - x
     - 12.47
     - 8.472
     - 12.5
     - 8.501
     - 0.029
     - 
   * - ring_loop_gain
     - ss cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 121.8
     - 117.8
     - 122.1
     - 118.1
     - 0.249
     - 
   * - ring_loop_gain
     - ss cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 99.41
     - 95.41
     - 99.59
     - 95.59
     - 0.182
     - 
   * - ring_loop_gain
     - ss cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - x
     - 14.19
     - 10.19
     - 14.22
     - 10.22
     - 0.025
     - 
   * - ring_loop_gain
     - ss cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - x
     - 12.7
     - 8.702
     - 12.72
     - 8.723
     - 0.021
     - 
   * - ring_common_mode_gain
     - ss cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 0.361
     - 0.139
     - 0.361
     - 0.139
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 0.066
     - 0.434
     - 0.066
     - 0.434
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - x
     - 0.048
     - 0.452
     - 0.048
     - 0.452
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - x
     - 0.049
     - 0.451
     - 0.049
     - 0.451
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 0.108
     - 0.392
     - 0.108
     - 0.392
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 0.074
     - 0.426
     - 0.073
     - 0.427
     - -0.001
     - 
   * - ring_common_mode_gain
     - ss cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - x
     - 0.056
     - 0.444
     - 0.056
     - 0.444
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - x
     - 0.055
     - 0.445
     - 0.054
     - 0.446
     - -0.001
     - 
   * - ring_common_mode_gain
     - ss cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 0.361
     - 0.139
     - 0.361
     - 0.139
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 0.06
     - 0.44
     - 0.06
     - 0.44
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - x
     - 0.046
     - 0.454
     - 0.046
     - 0.454
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - x
     - 0.046
     - 0.454
     - 0.046
     - 0.454
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 0.108
     - 0.392
     - 0.108
     - 0.392
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 0.065
     - 0.435
     - 0.065
     - 0.435
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - x
     - 0.051
     - 0.449
     - 0.051
     - 0.449
     - 0
     - 
   * - ring_common_mode_gain
     - ss cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - x
     - 0.049
     - 0.451
     - 0.049
     - 0.451
     - 0
     - 
   * - replica_gain
     - ss cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - dB
     - 37.06
     - 7.06
     - 37.06
     - 7.06
     - 0
     - 
   * - replica_gain
     - ss cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - dB
     - 37.57
     - 7.57
     - 37.57
     - 7.57
     - 0
     - 
   * - replica_gain
     - ss cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - dB
     - 28.25
     - -1.75
     - 28.25
     - -1.75
     - 0
     - 
   * - replica_gain
     - ss cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - dB
     - 31.97
     - 1.97
     - 31.97
     - 1.97
     - 0
     - 
   * - replica_gain
     - ss cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - dB
     - 39
     - 9
     - 39
     - 9
     - 0
     - 
   * - replica_gain
     - ss cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - dB
     - 40.04
     - 10.04
     - 40.04
     - 10.04
     - 0
     - 
   * - replica_gain
     - ss cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - dB
     - 33.15
     - 3.15
     - 33.15
     - 3.15
     - 0
     - 
   * - replica_gain
     - ss cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - dB
     - 35.25
     - 5.25
     - 35.25
     - 5.25
     - 0
     - 
   * - replica_gain
     - ss cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - dB
     - 37.06
     - 7.06
     - 37.06
     - 7.06
     - 0
     - 
   * - replica_gain
     - ss cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - dB
     - 37.57
     - 7.57
     - 37.57
     - 7.57
     - 0
     - 
   * - replica_gain
     - ss cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - dB
     - 28.25
     - -1.75
     - 28.25
     - -1.75
     - 0
     - 
   * - replica_gain
     - ss cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - dB
     - 31.97
     - 1.97
     - 31.97
     - 1.97
     - 0
     - 
   * - replica_gain
     - ss cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - dB
     - 39
     - 9
     - 39
     - 9
     - 0
     - 
   * - replica_gain
     - ss cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - dB
     - 40.04
     - 10.04
     - 40.04
     - 10.04
     - 0
     - 
   * - replica_gain
     - ss cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - dB
     - 33.15
     - 3.15
     - 33.15
     - 3.15
     - 0
     - 
   * - replica_gain
     - ss cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - dB
     - 35.25
     - 5.25
     - 35.25
     - 5.25
     - 0
     - 
   * - replica_miss
     - ss cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 2.49
     - 2.51
     - 2.49
     - 2.51
     - 0
     - 
   * - replica_miss
     - ss cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 2.31
     - 2.69
     - 2.31
     - 2.69
     - 0
     - 
   * - replica_miss
     - ss cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 3.37
     - 1.63
     - 3.37
     - 1.63
     - 0
     - 
   * - replica_miss
     - ss cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 1.99
     - 3.01
     - 1.99
     - 3.01
     - 0
     - 
   * - replica_miss
     - ss cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 2.35
     - 2.65
     - 2.35
     - 2.65
     - 0
     - 
   * - replica_miss
     - ss cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 1.83
     - 3.17
     - 1.83
     - 3.17
     - 0
     - 
   * - replica_miss
     - ss cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 2.06
     - 2.94
     - 2.06
     - 2.94
     - 0
     - 
   * - replica_miss
     - ss cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 1.91
     - 3.09
     - 1.91
     - 3.09
     - 0
     - 
   * - replica_miss
     - ss cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 2.49
     - 2.51
     - 2.49
     - 2.51
     - 0
     - 
   * - replica_miss
     - ss cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 2.31
     - 2.69
     - 2.31
     - 2.69
     - 0
     - 
   * - replica_miss
     - ss cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 3.37
     - 1.63
     - 3.37
     - 1.63
     - 0
     - 
   * - replica_miss
     - ss cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 1.99
     - 3.01
     - 1.99
     - 3.01
     - 0
     - 
   * - replica_miss
     - ss cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 2.35
     - 2.65
     - 2.35
     - 2.65
     - 0
     - 
   * - replica_miss
     - ss cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 1.83
     - 3.17
     - 1.83
     - 3.17
     - 0
     - 
   * - replica_miss
     - ss cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 2.06
     - 2.94
     - 2.06
     - 2.94
     - 0
     - 
   * - replica_miss
     - ss cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 1.91
     - 3.09
     - 1.91
     - 3.09
     - 0
     - 
   * - vbp_sigma
     - ss cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 4.6
     - 5.4
     - 4.6
     - 5.4
     - 0
     - 
   * - vbp_sigma
     - ss cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 6.27
     - 3.73
     - 6.27
     - 3.73
     - 0
     - 
   * - vbp_sigma
     - ss cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 4.47
     - 5.53
     - 4.47
     - 5.53
     - 0
     - 
   * - vbp_sigma
     - ss cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 6.94
     - 3.06
     - 6.94
     - 3.06
     - 0
     - 
   * - vbp_sigma
     - ss cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 6.07
     - 3.93
     - 6.07
     - 3.93
     - 0
     - 
   * - vbp_sigma
     - ss cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 6.98
     - 3.02
     - 6.98
     - 3.02
     - 0
     - 
   * - vbp_sigma
     - ss cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 7.66
     - 2.34
     - 7.66
     - 2.34
     - 0
     - 
   * - vbp_sigma
     - ss cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 8.66
     - 1.34
     - 8.66
     - 1.34
     - 0
     - 
   * - vbp_sigma
     - ss cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 4.6
     - 5.4
     - 4.6
     - 5.4
     - 0
     - 
   * - vbp_sigma
     - ss cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 6.27
     - 3.73
     - 6.27
     - 3.73
     - 0
     - 
   * - vbp_sigma
     - ss cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 4.47
     - 5.53
     - 4.47
     - 5.53
     - 0
     - 
   * - vbp_sigma
     - ss cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 6.94
     - 3.06
     - 6.94
     - 3.06
     - 0
     - 
   * - vbp_sigma
     - ss cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 6.07
     - 3.93
     - 6.07
     - 3.93
     - 0
     - 
   * - vbp_sigma
     - ss cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 6.98
     - 3.02
     - 6.98
     - 3.02
     - 0
     - 
   * - vbp_sigma
     - ss cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 7.66
     - 2.34
     - 7.66
     - 2.34
     - 0
     - 
   * - vbp_sigma
     - ss cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 8.66
     - 1.34
     - 8.66
     - 1.34
     - 0
     - 
   * - ring_loop_gain
     - tt cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 121.6
     - 117.6
     - 121.9
     - 117.9
     - 0.33
     - 
   * - ring_loop_gain
     - tt cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 101.1
     - 97.1
     - 101.3
     - 97.35
     - 0.244
     - 
   * - ring_loop_gain
     - tt cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - x
     - 12.8
     - 8.8
     - 12.83
     - 8.831
     - 0.031
     - 
   * - ring_loop_gain
     - tt cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - x
     - 11.47
     - 7.473
     - 11.5
     - 7.498
     - 0.025
     - 
   * - ring_loop_gain
     - tt cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 91.31
     - 87.31
     - 91.53
     - 87.53
     - 0.222
     - 
   * - ring_loop_gain
     - tt cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 77.75
     - 73.75
     - 77.93
     - 73.93
     - 0.177
     - 
   * - ring_loop_gain
     - tt cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - x
     - 10.67
     - 6.672
     - 10.69
     - 6.693
     - 0.021
     - 
   * - ring_loop_gain
     - tt cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - x
     - 9.714
     - 5.714
     - 9.731
     - 5.731
     - 0.017
     - 
   * - ring_loop_gain
     - tt cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 125.8
     - 121.8
     - 126.1
     - 122.1
     - 0.253
     - 
   * - ring_loop_gain
     - tt cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 104.2
     - 100.2
     - 104.4
     - 100.4
     - 0.192
     - 
   * - ring_loop_gain
     - tt cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - x
     - 12.8
     - 8.801
     - 12.82
     - 8.818
     - 0.017
     - 
   * - ring_loop_gain
     - tt cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - x
     - 11.45
     - 7.449
     - 11.47
     - 7.471
     - 0.022
     - 
   * - ring_loop_gain
     - tt cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 94.19
     - 90.19
     - 94.37
     - 90.37
     - 0.176
     - 
   * - ring_loop_gain
     - tt cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 79.93
     - 75.93
     - 80.07
     - 76.07
     - 0.143
     - 
   * - ring_loop_gain
     - tt cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - x
     - 10.67
     - 6.673
     - 10.69
     - 6.692
     - 0.019
     - 
   * - ring_loop_gain
     - tt cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - x
     - 9.7
     - 5.7
     - 9.715
     - 5.715
     - 0.015
     - 
   * - ring_common_mode_gain
     - tt cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 0.114
     - 0.386
     - 0.113
     - 0.387
     - -0.001
     - 
   * - ring_common_mode_gain
     - tt cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 0.072
     - 0.428
     - 0.072
     - 0.428
     - 0
     - 
   * - ring_common_mode_gain
     - tt cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - x
     - 0.054
     - 0.446
     - 0.054
     - 0.446
     - 0
     - 
   * - ring_common_mode_gain
     - tt cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - x
     - 0.053
     - 0.447
     - 0.053
     - 0.447
     - 0
     - 
   * - ring_common_mode_gain
     - tt cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 0.082
     - 0.418
     - 0.082
     - 0.418
     - 0
     - 
   * - ring_common_mode_gain
     - tt cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 0.076
     - 0.424
     - 0.075
     - 0.425
     - -0.001
     - 
   * - ring_common_mode_gain
     - tt cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - x
     - 0.058
     - 0.442
     - 0.057
     - 0.443
     - -0.001
     - 
   * - ring_common_mode_gain
     - tt cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - x
     - 0.055
     - 0.445
     - 0.055
     - 0.445
     - 0
     - 
   * - ring_common_mode_gain
     - tt cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - x
     - 0.112
     - 0.388
     - 0.111
     - 0.389
     - -0.001
     - 
   * - ring_common_mode_gain
     - tt cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - x
     - 0.065
     - 0.435
     - 0.064
     - 0.436
     - -0.001
     - 
   * - ring_common_mode_gain
     - tt cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - x
     - 0.05
     - 0.45
     - 0.05
     - 0.45
     - 0
     - 
   * - ring_common_mode_gain
     - tt cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - x
     - 0.049
     - 0.451
     - 0.049
     - 0.451
     - 0
     - 
   * - ring_common_mode_gain
     - tt cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - x
     - 0.072
     - 0.428
     - 0.072
     - 0.428
     - 0
     - 
   * - ring_common_mode_gain
     - tt cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - x
     - 0.066
     - 0.434
     - 0.066
     - 0.434
     - 0
     - 
   * - ring_common_mode_gain
     - tt cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - x
     - 0.052
     - 0.448
     - 0.052
     - 0.448
     - 0
     - 
   * - ring_common_mode_gain
     - tt cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - x
     - 0.05
     - 0.45
     - 0.05
     - 0.45
     - 0
     - 
   * - replica_gain
     - tt cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - dB
     - 37.4
     - 7.4
     - 37.4
     - 7.4
     - 0
     - 
   * - replica_gain
     - tt cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - dB
     - 38.45
     - 8.45
     - 38.45
     - 8.45
     - 0
     - 
   * - replica_gain
     - tt cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - dB
     - 31.78
     - 1.78
     - 31.78
     - 1.78
     - 0
     - 
   * - replica_gain
     - tt cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - dB
     - 33.99
     - 3.99
     - 33.99
     - 3.99
     - 0
     - 
   * - replica_gain
     - tt cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - dB
     - 39.6
     - 9.6
     - 39.6
     - 9.6
     - 0
     - 
   * - replica_gain
     - tt cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - dB
     - 40.1
     - 10.1
     - 40.1
     - 10.1
     - 0
     - 
   * - replica_gain
     - tt cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - dB
     - 33.34
     - 3.34
     - 33.34
     - 3.34
     - 0
     - 
   * - replica_gain
     - tt cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - dB
     - 24.2
     - -5.8
     - 24.2
     - -5.8
     - 0
     - 
   * - replica_gain
     - tt cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - dB
     - 37.4
     - 7.4
     - 37.4
     - 7.4
     - 0
     - 
   * - replica_gain
     - tt cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - dB
     - 38.45
     - 8.45
     - 38.45
     - 8.45
     - 0
     - 
   * - replica_gain
     - tt cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - dB
     - 31.78
     - 1.78
     - 31.78
     - 1.78
     - 0
     - 
   * - replica_gain
     - tt cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - dB
     - 33.99
     - 3.99
     - 33.99
     - 3.99
     - 0
     - 
   * - replica_gain
     - tt cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - dB
     - 39.6
     - 9.6
     - 39.6
     - 9.6
     - 0
     - 
   * - replica_gain
     - tt cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - dB
     - 40.1
     - 10.1
     - 40.1
     - 10.1
     - 0
     - 
   * - replica_gain
     - tt cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - dB
     - 33.34
     - 3.34
     - 33.34
     - 3.34
     - 0
     - 
   * - replica_gain
     - tt cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - dB
     - 24.2
     - -5.8
     - 24.2
     - -5.8
     - 0
     - 
   * - replica_miss
     - tt cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 2.67
     - 2.33
     - 2.67
     - 2.33
     - 0
     - 
   * - replica_miss
     - tt cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 2.07
     - 2.93
     - 2.07
     - 2.93
     - 0
     - 
   * - replica_miss
     - tt cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 2.3
     - 2.7
     - 2.3
     - 2.7
     - 0
     - 
   * - replica_miss
     - tt cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 2.07
     - 2.93
     - 2.07
     - 2.93
     - 0
     - 
   * - replica_miss
     - tt cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 2.34
     - 2.66
     - 2.34
     - 2.66
     - 0
     - 
   * - replica_miss
     - tt cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 1.45
     - 3.55
     - 1.45
     - 3.55
     - 0
     - 
   * - replica_miss
     - tt cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 1.8
     - 3.2
     - 1.8
     - 3.2
     - 0
     - 
   * - replica_miss
     - tt cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 7.05
     - -2.05
     - 7.05
     - -2.05
     - 0
     - 
   * - replica_miss
     - tt cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 2.67
     - 2.33
     - 2.67
     - 2.33
     - 0
     - 
   * - replica_miss
     - tt cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 2.07
     - 2.93
     - 2.07
     - 2.93
     - 0
     - 
   * - replica_miss
     - tt cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 2.3
     - 2.7
     - 2.3
     - 2.7
     - 0
     - 
   * - replica_miss
     - tt cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 2.07
     - 2.93
     - 2.07
     - 2.93
     - 0
     - 
   * - replica_miss
     - tt cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 2.34
     - 2.66
     - 2.34
     - 2.66
     - 0
     - 
   * - replica_miss
     - tt cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 1.45
     - 3.55
     - 1.45
     - 3.55
     - 0
     - 
   * - replica_miss
     - tt cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 1.8
     - 3.2
     - 1.8
     - 3.2
     - 0
     - 
   * - replica_miss
     - tt cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 7.05
     - -2.05
     - 7.05
     - -2.05
     - 0
     - 
   * - vbp_sigma
     - tt cscale=0.85 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 5.9
     - 4.1
     - 5.9
     - 4.1
     - 0
     - 
   * - vbp_sigma
     - tt cscale=0.85 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 6.95
     - 3.05
     - 6.95
     - 3.05
     - 0
     - 
   * - vbp_sigma
     - tt cscale=0.85 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 7.49
     - 2.51
     - 7.49
     - 2.51
     - 0
     - 
   * - vbp_sigma
     - tt cscale=0.85 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 8.71
     - 1.29
     - 8.71
     - 1.29
     - 0
     - 
   * - vbp_sigma
     - tt cscale=0.85 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 6.59
     - 3.41
     - 6.59
     - 3.41
     - 0
     - 
   * - vbp_sigma
     - tt cscale=0.85 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 6.78
     - 3.22
     - 6.78
     - 3.22
     - 0
     - 
   * - vbp_sigma
     - tt cscale=0.85 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 8.37
     - 1.63
     - 8.37
     - 1.63
     - 0
     - 
   * - vbp_sigma
     - tt cscale=0.85 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 8.76
     - 1.24
     - 8.76
     - 1.24
     - 0
     - 
   * - vbp_sigma
     - tt cscale=1.15 rscale=0.85 temp=-40 vdd=0.665
     - mV
     - 5.9
     - 4.1
     - 5.9
     - 4.1
     - 0
     - 
   * - vbp_sigma
     - tt cscale=1.15 rscale=0.85 temp=-40 vdd=0.735
     - mV
     - 6.95
     - 3.05
     - 6.95
     - 3.05
     - 0
     - 
   * - vbp_sigma
     - tt cscale=1.15 rscale=0.85 temp=125 vdd=0.665
     - mV
     - 7.49
     - 2.51
     - 7.49
     - 2.51
     - 0
     - 
   * - vbp_sigma
     - tt cscale=1.15 rscale=0.85 temp=125 vdd=0.735
     - mV
     - 8.71
     - 1.29
     - 8.71
     - 1.29
     - 0
     - 
   * - vbp_sigma
     - tt cscale=1.15 rscale=1.15 temp=-40 vdd=0.665
     - mV
     - 6.59
     - 3.41
     - 6.59
     - 3.41
     - 0
     - 
   * - vbp_sigma
     - tt cscale=1.15 rscale=1.15 temp=-40 vdd=0.735
     - mV
     - 6.78
     - 3.22
     - 6.78
     - 3.22
     - 0
     - 
   * - vbp_sigma
     - tt cscale=1.15 rscale=1.15 temp=125 vdd=0.665
     - mV
     - 8.37
     - 1.63
     - 8.37
     - 1.63
     - 0
     - 
   * - vbp_sigma
     - tt cscale=1.15 rscale=1.15 temp=125 vdd=0.735
     - mV
     - 8.76
     - 1.24
     - 8.76
     - 1.24
     - 0
     - 
   * - band_margin
     - ss
     - %
     - 25
     - 15
     - 22.43
     - 12.43
     - -2.57
     - yes
   * - band_margin_box
     - ss temp=-40 vdd=0.665
     - %
     - 26.99
     - 16.99
     - 29.55
     - 19.55
     - 2.56
     - yes
   * - band_margin_box
     - ss temp=-40 vdd=0.735
     - %
     - 36.44
     - 26.44
     - 34.7
     - 24.7
     - -1.74
     - 
   * - band_margin_box
     - ss temp=125 vdd=0.665
     - %
     - 25
     - 15
     - 22.43
     - 12.43
     - -2.57
     - yes
   * - band_margin_box
     - ss temp=125 vdd=0.735
     - %
     - 26.92
     - 16.92
     - 29.13
     - 19.13
     - 2.21
     - yes
   * - supply_pushing
     - ss
     - MHz/mV
     - 1.406
     - 1.594
     - 1.399
     - 1.601
     - -0.007
     - 
   * - ring_start
     - ff
     - seeds
     - 0
     - 0
     - 0
     - 0
     - 0
     - 
   * - ring_start
     - ss
     - seeds
     - 0
     - 0
     - 0
     - 0
     - 0
     - 
   * - ring_start
     - tt
     - seeds
     - 0
     - 0
     - 0
     - 0
     - 0
     - 
   * - band_margin
     - tt
     - %
     - 37.82
     - 27.82
     - 39.46
     - 29.46
     - 1.64
     - 
   * - band_margin_box
     - tt temp=-40 vdd=0.665
     - %
     - 40.05
     - 30.05
     - 39.27
     - 29.27
     - -0.78
     - 
   * - band_margin_box
     - tt temp=-40 vdd=0.735
     - %
     - 40.08
     - 30.08
     - 41.38
     - 31.38
     - 1.3
     - 
   * - band_margin_box
     - tt temp=125 vdd=0.665
     - %
     - 36.05
     - 26.05
     - 35.31
     - 25.31
     - -0.74
     - 
   * - band_margin_box
     - tt temp=125 vdd=0.735
     - %
     - 35.18
     - 25.18
     - 33.53
     - 23.53
     - -1.65
     - 
   * - supply_pushing
     - tt
     - MHz/mV
     - 0.705
     - 2.295
     - 0.629
     - 2.371
     - -0.076
     - 
   * - upset_stretch
     - tt
     - ps
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - upset_stretch
     - ss
     - ps
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - upset_stretch
     - ff
     - ps
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - upset_charge
     - tt
     - x
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - upset_charge
     - ss
     - x
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - upset_charge
     - ff
     - x
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - upset_slips
     - tt
     - slips
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - upset_slips
     - ss
     - slips
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - upset_slips
     - ff
     - slips
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - lock_typical
     - tt
     - ps
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - lock_corners
     - tt
     - ps
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - lock_corners
     - ss
     - ps
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - lock_corners
     - ff
     - ps
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - transistor_cycles
     - tt
     - pass
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - transistor_cycles
     - ss
     - pass
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - transistor_cycles
     - ff
     - pass
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - spur
     - tt
     - dBc
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - spur
     - ss
     - dBc
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - spur
     - ff
     - dBc
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - spur_stretch
     - tt
     - dBc
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - spur_stretch
     - ss
     - dBc
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - spur_stretch
     - ff
     - dBc
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - power
     - tt
     - mW
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - model_overshoot
     - tt
     - %
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - model_overshoot
     - ss
     - %
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - model_overshoot
     - ff
     - %
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - model_settling
     - tt
     - %
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - model_settling
     - ss
     - %
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - model_settling
     - ff
     - %
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - logic_bench
     - tt
     - failures
     - not run
     - 
     - 0
     - 0
     - 
     - 
   * - logic_reset
     - tt
     - outputs
     - not run
     - 
     - 0
     - 0
     - 
     - 
   * - setup_slack
     - tt
     - ns
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - hold_slack
     - tt
     - ns
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - route_violations
     - tt
     - violations
     - not run
     - 
     - not run
     - 
     - 
     - 
   * - divider.fmax_ghz
     - tt
     - GHz
     - 15.44
     - 
     - 14.41
     - 
     - -1.029
     - 
   * - divider.fmax_ghz
     - ss
     - GHz
     - 11.76
     - 
     - 10.44
     - 
     - -1.316
     - 
   * - divider.fmax_ghz
     - ff
     - GHz
     - 21.43
     - 
     - 19.13
     - 
     - -2.297
     - 
   * - pump.reset_width_ps
     - tt
     - ps
     - 77.54
     - 
     - 97.44
     - 
     - 19.9
     - 
   * - pump.reset_width_ps
     - ss
     - ps
     - 87.79
     - 
     - 113.2
     - 
     - 25.44
     - 
   * - pump.reset_width_ps
     - ff
     - ps
     - 69.3
     - 
     - 85.48
     - 
     - 16.18
     - 
   * - duty.duty_systematic_pct
     - tt
     - %
     - 50.09
     - 
     - 49.9
     - 
     - -0.192
     - 
   * - duty.duty_systematic_pct
     - ss
     - %
     - 50.14
     - 
     - 49.94
     - 
     - -0.199
     - 
   * - duty.duty_systematic_pct
     - ff
     - %
     - not run
     - 
     - 49.8
     - 
     - 
     - 
   * - duty_low
     - ff
     - %
     - not run
     - 
     - 47.33
     - 2.331
     - 
     - 
   * - duty_high
     - ff
     - %
     - not run
     - 
     - 51.64
     - 3.36
     - 
     - 
   * - duty_on_target
     - ff
     - seeds
     - not run
     - 
     - 0
     - 0
     - 
     - 

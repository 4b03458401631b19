.subckt bridge top mid vss

* upper leg, top to mid
* a piece is 350 ohm: 5.73 um wide and 4.89 um long from 325 ohm/sq and the 59 ohm head
* four strings of four pieces in parallel, the two legs on the two colours of a 4 x 8 checkerboard
xupper_1a top upper_1_1 vss sky130_fd_pr__res_high_po w=5.73 l=4.89 $ row 1, columns A C E G
xupper_1b upper_1_1 upper_1_2 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_1c upper_1_2 upper_1_3 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_1d upper_1_3 mid vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_2a top upper_2_1 vss sky130_fd_pr__res_high_po w=5.73 l=4.89 $ row 2, columns B D F H
xupper_2b upper_2_1 upper_2_2 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_2c upper_2_2 upper_2_3 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_2d upper_2_3 mid vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_3a top upper_3_1 vss sky130_fd_pr__res_high_po w=5.73 l=4.89 $ row 3, columns A C E G
xupper_3b upper_3_1 upper_3_2 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_3c upper_3_2 upper_3_3 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_3d upper_3_3 mid vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_4a top upper_4_1 vss sky130_fd_pr__res_high_po w=5.73 l=4.89 $ row 4, columns B D F H
xupper_4b upper_4_1 upper_4_2 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_4c upper_4_2 upper_4_3 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xupper_4d upper_4_3 mid vss sky130_fd_pr__res_high_po w=5.73 l=4.89

* lower leg, mid to VSS
xlower_1a mid lower_1_1 vss sky130_fd_pr__res_high_po w=5.73 l=4.89 $ row 1, columns B D F H
xlower_1b lower_1_1 lower_1_2 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_1c lower_1_2 lower_1_3 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_1d lower_1_3 vss vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_2a mid lower_2_1 vss sky130_fd_pr__res_high_po w=5.73 l=4.89 $ row 2, columns A C E G
xlower_2b lower_2_1 lower_2_2 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_2c lower_2_2 lower_2_3 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_2d lower_2_3 vss vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_3a mid lower_3_1 vss sky130_fd_pr__res_high_po w=5.73 l=4.89 $ row 3, columns B D F H
xlower_3b lower_3_1 lower_3_2 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_3c lower_3_2 lower_3_3 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_3d lower_3_3 vss vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_4a mid lower_4_1 vss sky130_fd_pr__res_high_po w=5.73 l=4.89 $ row 4, columns A C E G
xlower_4b lower_4_1 lower_4_2 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_4c lower_4_2 lower_4_3 vss sky130_fd_pr__res_high_po w=5.73 l=4.89
xlower_4d lower_4_3 vss vss sky130_fd_pr__res_high_po w=5.73 l=4.89

* wire load
cmid mid vss 20f
.ends bridge

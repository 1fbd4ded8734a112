# floorplan of the hand-written dump clean.txt
export DIE_AREA = 0 0 60.00 30.00
export CORE_AREA = 4.00 3.78 44.00 18.90

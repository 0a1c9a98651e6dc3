# A limits file without corners, which the bench runner must refuse
kind = "analog"

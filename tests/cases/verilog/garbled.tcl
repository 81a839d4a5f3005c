set ::cell_list {
    INVX1   "!A"           {A Y VDD VNB VSS}

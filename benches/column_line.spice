* Column line, 2 pF and 1 kOhm in three RC sections

.subckt column_line pixel_end readout_end
rsection1 pixel_end node1 333.3
csection1 node1 0 666.7f
rsection2 node1 node2 333.3
csection2 node2 0 666.7f
rsection3 node2 readout_end 333.3
csection3 readout_end 0 666.7f
.ends column_line

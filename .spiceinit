* ngspice start-up for runs from the project root (make typ): the SKY130
* combined models need HSPICE-compatible parameter handling.
set ngbehavior=hsa
set ng_nomodcheck

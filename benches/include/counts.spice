* Counts of the analysis just run, which the CPU report charges. The
* matrix line holds the non-zeros after fill-in of the last factoring.
rusage totiter traniter tranpoints equations originalnz fillinnz totalnz

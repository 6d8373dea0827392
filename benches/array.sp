DERSA victim channel in its cathodic phase while further whole channels start on one edge

.include array.inc

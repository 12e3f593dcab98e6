#include "check.h"
#include "lane/thresholds.h"

CHECK_CASE(placeholder) {}

int main() { return check::run("offset"); }

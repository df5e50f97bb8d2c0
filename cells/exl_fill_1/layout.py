import sys

from exlatch.assemble import Assembly

Assembly("exl_fill_1", sites=1).finish(sys.argv[1])

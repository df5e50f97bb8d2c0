import sys

from exlatch.assemble import Assembly

Assembly("exl_fill_4", sites=4).finish(sys.argv[1])
